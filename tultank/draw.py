import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KLAYOUT))
sys.path[:0] = [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402

# The kit's PCell library writes and removes one fixed file in the temporary folder while it loads, so two
# drawing scripts that start together (planted faults rebuilt side by side) can remove each other's. Each
# load therefore gets a temporary folder of its own.
with tempfile.TemporaryDirectory(prefix="tultank-pycell-") as private:
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
    finally:
        tempfile.tempdir = None

SPICE = ROOT / "spice"
LAYOUT = ROOT / "build" / "layout"

# LAYERS
ACTIV, GATPOLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2)}


def um(value):
    value = value.strip().lower()
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    if value[-1] in scale:
        return float(value[:-1]) * scale[value[-1]]
    return float(value) * 1e6


def devices(file, subckt):
    """Instances of one subcircuit as (name, nodes, model, parameters in um)."""
    found, inside = [], False
    for line in (SPICE / file).read_text().splitlines():
        line = line.split(";")[0].strip()
        if line.lower().startswith(".subckt") and line.split()[1] == subckt:
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line[:1].lower() == "x":
            words = line.split()
            plain = [word for word in words if "=" not in word]
            params = dict(word.split("=", 1) for word in words if "=" in word)
            found.append((plain[0], plain[1:-1], plain[-1], {key: um(value) if key != "ng" else int(value)
                                                          for key, value in params.items()}))
    return found


class Builder:
    def __init__(self, cell):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)
        self.cells = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layer(spec)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, params, trans):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(self.cells[key].cell_index(), trans))
        return self.cells[key]

    def via(self, level, x, y):
        """A single via between Metal level and level + 1 with small pads."""
        self.box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (level, level + 1):
            self.box(METAL[metal], x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def stack(self, x, y, low, high):
        """Two-by-two vias from Metal low up to Metal high (6 is TopMetal1)."""
        for metal in range(low, high + 1):
            if metal == 6:
                self.box(METAL[6], x - 0.82, y - 0.82, x + 0.82, y + 0.82)
            else:
                self.box(METAL[metal], x - 0.35, y - 0.31, x + 0.35, y + 0.31)
        for level in range(low, high):
            if level == 5:
                self.box(VIA[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
                continue
            for dx in (-0.205, 0.205):
                for dy in (-0.205, 0.205):
                    self.box(VIA[level], x + dx - 0.095, y + dy - 0.095, x + dx + 0.095, y + dy + 0.095)

    def label(self, metal, text, x, y):
        self.box(PIN[metal], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.top.shapes(self.layer(PIN[metal])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def name(self, metal, text, x, y):
        """A net name on the drawing layer, which Magic keeps for the net without making it a port."""
        self.top.shapes(self.layer(METAL[metal])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self):
        """Write the top cell to build/layout/CELL.gds and return its path."""
        path = LAYOUT / f"{self.top.name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


class Mos:
    """A kit MOS PCell with a contacted gate strap on the far side from its source/drain exits."""

    def __init__(self, builder, kind, w, l, ng, x, y, flip=False):
        self.b, self.x, self.y, self.flip = builder, x, y, flip
        self.l, self.ng, self.wf = l, ng, round(w / ng, 3)
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.3
        if flip:
            trans = db.DTrans(db.DTrans.M0, db.DVector(x, y + self.wf))
        else:
            trans = db.DTrans(db.DVector(x, y))
        builder.pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, trans)
        self.gate_strap()

    def at(self, lx, ly):
        return self.x + lx, (self.y + self.wf - ly) if self.flip else (self.y + ly)

    def rect(self, spec, lx1, ly1, lx2, ly2):
        x1, y1 = self.at(lx1, ly1)
        x2, y2 = self.at(lx2, ly2)
        self.b.box(spec, x1, y1, x2, y2)

    def finger(self, index):
        return 0.34 + index * self.pitch

    def gate_strap(self, bar_top=0.51):
        left, right = self.finger(0) - 0.1, self.finger(self.ng - 1) + self.l + 0.1
        self.rect(GATPOLY, left, self.wf + 0.14, right, self.wf + 0.56)
        for index in range(self.ng):
            centre = self.finger(index) + self.l / 2
            self.rect(CONT, centre - 0.08, self.wf + 0.30, centre + 0.08, self.wf + 0.46)
        self.rect(METAL[1], left, self.wf + 0.25, right, self.wf + bar_top)
        self.gate_left, self.gate_right = self.at(left, 0)[0], self.at(right, 0)[0]

    def strip_x(self, index):
        return self.x + 0.15 + index * self.pitch

    def gate_edge(self):
        return self.at(0, self.wf + 0.51)[1]

    def strip_to(self, index, y, pad=True):
        """Carry a source/drain strip out of the device to global y, with a Via1 there."""
        x = self.strip_x(index)
        edge = self.at(0, 0)[1]
        self.b.box(METAL[1], x - 0.08, edge, x + 0.08, y)
        if pad:
            self.b.via(1, x, y)

    def gate_to(self, y, x=None):
        x = (self.gate_left + self.gate_right) / 2 if x is None else x
        self.b.box(METAL[1], x - 0.08, self.gate_edge(), x + 0.08, y)
        self.b.via(1, x, y)
        return x
