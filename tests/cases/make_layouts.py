"""Writes the small GDS layouts that tests/test_rules.py measures, into the folder given (build/cases by default)."""
import sys
from pathlib import Path

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

CASES = {}


def case(function):
    CASES[function.__name__] = function
    return function


class Sketch:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))

    def nplus(self, x1, x2, y=0.0):
        """An N+ area from x1 to x2, contacted in its middle."""
        middle = (x1 + x2) / 2
        self.box(ACTIV, x1, y, x2, y + 1)
        self.box(CONT, middle - 0.08, y + 0.42, middle + 0.08, y + 0.58)
        self.box(METALS[1], middle - 0.2, y + 0.3, middle + 0.2, y + 0.7)

    def tie(self, x, y=0.0, contact=True):
        """A 1 um substrate tie whose right edge is at x + 1."""
        self.box(ACTIV, x, y, x + 1, y + 1)
        self.box(PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)
        self.box(METALS[1], x + 0.3, y + 0.3, x + 0.7, y + 0.7)
        if contact:
            self.box(CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)

    def lines(self, spec, y, width, space, other=0.2, length=20.0, run=None):
        """A line of the given width, and above it a second line across the space, overlapping by run."""
        self.box(spec, 0, y, length, y + width)
        run = length if run is None else run
        self.box(spec, length - run, y + width + space, 2 * length - run, y + width + space + other)


def base():
    """A tie with an N+ area beside it, the least that the measurement needs."""
    sketch = Sketch()
    sketch.tie(0)
    sketch.nplus(3, 8)
    return sketch


# PASSING LAYOUT
@case
def clean():
    sketch = base()
    sketch.box(NWELL, 30, -5, 60, 5)
    sketch.nplus(40, 55)  # an n-well tap, far from the tie but in the well
    sketch.lines(METALS[1], 10, 0.4, 0.22)
    sketch.lines(METALS[2], 20, 0.5, 0.24)
    sketch.lines(METALS[5], 30, 0.5, 0.24)
    sketch.lines(METALS[4], 40, 12, 0.6)
    sketch.lines(TOPMETAL2, 60, 6, 5.0, other=6, length=60)
    return sketch


# LU.B
@case
def latchup_far():
    sketch = base()
    sketch.nplus(10, 30)  # straddles the limit at 21 um
    sketch.nplus(22, 25, y=3)  # wholly beyond it
    sketch.nplus(22, 25, y=-3)
    sketch.box(NWELL, 21.5, -4, 26, -1)  # covers the last one, which is then no substrate N+
    return sketch


@case
def latchup_inside():
    sketch = base()
    sketch.nplus(10, 20.99)  # 19.99 um from the tie's edge
    return sketch


@case
def latchup_open_tie():
    sketch = Sketch()
    sketch.tie(0)
    sketch.tie(30, contact=False)
    sketch.nplus(33, 38)
    return sketch


# METAL1
@case
def metal1_close():
    sketch = base()
    sketch.lines(METALS[1], 10, 0.4, 0.2)
    sketch.lines(METALS[1], 15, 0.31, 0.21, run=1.01)
    sketch.lines(METALS[1], 20, 0.4, 0.2, other=0.4)  # two wide lines, which the kit's deck passes
    return sketch


@case
def metal1_inside():
    sketch = base()
    sketch.lines(METALS[1], 10, 0.4, 0.22)
    sketch.lines(METALS[1], 15, 0.3, 0.2)  # not wider than 0.3 um
    sketch.lines(METALS[1], 20, 0.4, 0.2, run=1.0)  # run not above 1 um
    sketch.lines(METALS[1], 25, 11, 0.6)
    sketch.lines(METALS[1], 40, 11, 0.4, run=10.0)
    sketch.lines(METALS[1], 60, 10.0, 0.4)  # not wider than 10 um
    return sketch


@case
def metal1_very_wide():
    sketch = base()
    sketch.lines(METALS[1], 10, 10.01, 0.5)
    return sketch


# METAL2 TO METAL5
@case
def metaln_close():
    sketch = base()
    for level in range(2, 6):
        sketch.lines(METALS[level], 10, 0.4, 0.23)
    return sketch


@case
def metaln_inside():
    sketch = base()
    for level in range(2, 6):
        sketch.lines(METALS[level], 10, 0.4, 0.24)
        sketch.lines(METALS[level], 15, 0.39, 0.2)
        sketch.lines(METALS[level], 20, 12, 0.6)
        sketch.lines(METALS[level], 40, 10.0, 0.4)
    return sketch


@case
def metaln_very_wide():
    sketch = base()
    sketch.lines(METALS[3], 10, 12, 0.5)
    sketch.lines(METALS[3], 30, 12, 0.5, run=10.01)
    return sketch


# TOPMETAL2
@case
def topmetal2_close():
    sketch = base()
    sketch.lines(TOPMETAL2, 10, 6, 4.9, other=6, length=60)
    return sketch


@case
def topmetal2_inside():
    sketch = base()
    sketch.lines(TOPMETAL2, 10, 6, 4.9, other=6, length=60, run=50)
    sketch.lines(TOPMETAL2, 40, 5, 2.5, other=5, length=60)
    return sketch


# BAD INPUT
@case
def no_psd():
    sketch = Sketch()
    sketch.nplus(0, 5)
    return sketch


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, function in CASES.items():
        function().layout.write(str(folder / f"{name}.gds"))
    (folder / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x00\x03not a stream file" * 8)
    return folder


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "build/cases")
