import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
# Numbers as in the kit's tech/drc/rule_decks/layers_def.drc.
ACTIV, CONT, PSD, NWELL, PWELL_BLOCK = (1, 0), (6, 0), (14, 0), (31, 0), (46, 21)
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)
REQUIRED = {"Activ": ACTIV, "Cont": CONT, "pSD": PSD, "Metal1": METALS[1]}

# LIMITS
TIE_REACH = 20.0  # LU.b


class Spacing:
    def __init__(self, rule, layer, width, run, space):
        self.rule, self.layer = rule, layer
        self.width, self.run, self.space = width, run, space


SPACINGS = [Spacing("M1.e", METALS[1], 0.3, 1.0, 0.22), Spacing("M1.f", METALS[1], 10.0, 10.0, 0.6)]
for level in range(2, 6):
    SPACINGS += [Spacing(f"M{level}.e", METALS[level], 0.39, 1.0, 0.24),
                 Spacing(f"M{level}.f", METALS[level], 10.0, 10.0, 0.6)]
SPACINGS.append(Spacing("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0))


class RuleError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    missing = [name for name, spec in REQUIRED.items() if shapes(layout, top, spec).is_empty()]
    if missing:
        raise RuleError(f"{path}: no shapes on {', '.join(missing)}")
    return layout, top


def shapes(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def disc(radius, points=128):
    # The polygon circumscribes the circle, so the reach is never understated by the facets.
    outer = radius / math.cos(math.pi / points)
    return db.Polygon([db.Point(round(outer * math.cos(2 * math.pi * k / points)),
                                round(outer * math.sin(2 * math.pi * k / points))) for k in range(points)])


# LU.B
def latchup(layout, top):
    """Count N+ areas in the substrate of which any part lies beyond TIE_REACH of a substrate tie."""
    activ, psd, cont = (shapes(layout, top, spec) for spec in (ACTIV, PSD, CONT))
    substrate = db.Region(top.bbox().enlarged(1)) - shapes(layout, top, NWELL) - shapes(layout, top, PWELL_BLOCK)
    nplus = (activ - psd) & substrate

    # A p+ island with no contact holds nothing, so only contacted ties count.
    ties = (activ & psd & substrate).interacting(cont)
    reach = ties.minkowski_sum(disc(TIE_REACH / layout.dbu)) if not ties.is_empty() else db.Region()
    reach.merge()
    beyond = nplus - reach
    return nplus.interacting(beyond).count()


# WIDE-LINE SPACING
def wide_spacing(layout, top, spacing):
    """Count the gaps narrower than the rule's space beside a line wider than its width over a run longer than its run."""
    metal = shapes(layout, top, spacing.layer)
    if metal.is_empty():
        return 0
    half = round(spacing.width / layout.dbu / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0

    # Shielding is off because the wide part of a line lies on the line itself: with it on, a gap between two
    # wide lines is hidden behind their own coincident edges and goes unreported.
    pairs = metal.separation_check(wide, round(spacing.space / layout.dbu), False, db.Region.Projection, None,
                                   round(spacing.run / layout.dbu) + 1, None, False)

    # Two wide lines give a pair from each side of one gap, so gaps are counted as merged markers.
    markers = pairs.polygons()
    markers.merge()
    return markers.count()


def measure(path):
    layout, top = load(path)
    results = {"LU.b": latchup(layout, top)}
    for spacing in SPACINGS:
        results[spacing.rule] = wide_spacing(layout, top, spacing)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b tie reach and wide-line spacing of IHP SG13G2 on a GDS")
    parser.add_argument("gds", nargs="?", default="build/layout/tultank_core.gds")
    args = parser.parse_args(argv)
    try:
        results = measure(args.gds)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for rule, count in results.items():
        print(f"{rule} violations = {count}")
    return 1 if any(results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
