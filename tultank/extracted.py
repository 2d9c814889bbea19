import argparse
import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w*mos)\s+(.*)$", re.IGNORECASE)
CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SUPPLIES = ("vss", "vdd")
SMALL_COUPLING = 0.5e-15  # F
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([afpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE[match[2]]


class Finger:
    def __init__(self, drain, gate, source, bulk, model, params):
        self.gate, self.bulk, self.model = gate, bulk, model
        self.w, self.l = number(params["w"]), number(params["l"])
        self.ng = int(params.get("ng", "1"))
        self.rest = {key: value for key, value in params.items()
                     if key not in ("w", "l", "ng", "ad", "as", "pd", "ps")}
        drain_side = (drain, number(params.get("ad", "0")), number(params.get("pd", "0")))
        source_side = (source, number(params.get("as", "0")), number(params.get("ps", "0")))

        # Magic gives the first finger of a MOS whose drain and source are one net (a varactor, a shorted
        # dummy) the whole net's Metal1 area and perimeter as its source junction, 325 um2 and 1.26 mm on a
        # varactor channel of tultank_core against 0.38 um2 and 2.38 um for its real share. Such a finger
        # takes its drain values for its source, which restores the diffusion that the PCell draws.
        if drain == source:
            source_side = (source, drain_side[1], drain_side[2])

        # Drain and source are exchangeable, so fingers are keyed with their sides in net order.
        self.sides = tuple(sorted((drain_side, source_side), key=lambda side: side[0]))

    def key(self):
        return (self.sides[0][0], self.gate, self.sides[1][0], self.bulk, self.model, round(self.w * self.ng * 1e9),
                round(self.l * 1e9), tuple(sorted(self.rest.items())))


def merge(fingers):
    """One device for every set of equal fingers in parallel, as the schematic draws it with ng."""
    first = fingers[0]
    drain, source = first.sides[0][0], first.sides[1][0]
    params = {"w": f"{sum(finger.w for finger in fingers) * 1e6:.6g}u", "l": f"{first.l * 1e6:.6g}u",
              "ng": str(sum(finger.ng for finger in fingers)),
              "ad": f"{sum(finger.sides[0][1] for finger in fingers) * 1e12:.6g}p",
              "pd": f"{sum(finger.sides[0][2] for finger in fingers) * 1e6:.6g}u",
              "as": f"{sum(finger.sides[1][1] for finger in fingers) * 1e12:.6g}p",
              "ps": f"{sum(finger.sides[1][2] for finger in fingers) * 1e6:.6g}u"}
    params.update(first.rest)
    return drain, first.gate, source, first.bulk, first.model, params


def instances(schematic):
    """Names of the subcircuit instances in a schematic, whose inner nets the extraction names INSTANCE_NET."""
    found = []
    for line in schematic.splitlines():
        words = line.split(";")[0].split()
        plain = [word for word in words if "=" not in word]
        if plain and plain[0][0] in "xX" and plain[-1].startswith("tultank_"):
            found.append(plain[0])
    return found


def merge_capacitors(parts):
    """One capacitance a net pair from (net, net, farad) parts, with small couplings taken to ground."""
    # Magic writes a net pair's capacitance in several parallel parts (53 from S3 to VSS in tultank_core).
    # One capacitor a pair is the same circuit, and the tran bench at tt on the three drawn blocks then took
    # 38.2 s of CPU against 42.5 s and printed the same figures.
    total = {}
    for a, b, value in parts:
        pair = tuple(sorted((a, b)))
        if pair[0] != pair[1]:
            total[pair] = total.get(pair, 0.0) + value
    # A coupling under 0.5 fF between two signal nets goes to ground at both ends. There are about 700 of
    # them in tultank_core, and the transient of the whole circuit then runs a third faster for 0.04% of
    # frequency at code 0.
    merged = {}
    for pair, value in total.items():
        if set(pair) & set(SUPPLIES) or value >= SMALL_COUPLING:
            ends = [pair]
        else:
            ends = [tuple(sorted((net, SUPPLIES[0]))) for net in pair]
        for end in ends:
            merged[end] = merged.get(end, 0.0) + value
    return merged


def mend(text, hierarchy=()):
    """Return the mended netlist, the count of MOS fingers and that of the devices they make."""
    if hierarchy:
        # Inner nets get the schematic's hierarchical names back (xb3_1.channelp), so that a bench probes
        # v(xdut.xcore.xb3_1.channelp) alike on the schematic and on the extracted core.
        inner = re.compile(r"(?<![\w.])(" + "|".join(sorted(map(re.escape, hierarchy), key=len, reverse=True)) + r")_(?=\w)")
        text = inner.sub(r"\1.", text)

    kept, groups, order, parts = [], {}, [], []
    for line in text.splitlines():
        coupling = CAPACITOR.match(line)
        if coupling:
            parts.append((coupling[2], coupling[3], number(coupling[4])))
            continue
        match = DEVICE.match(line)
        if not match:
            kept.append(line)
            continue
        params = dict(word.split("=", 1) for word in match[6].split())
        finger = Finger(match[1], match[2], match[3], match[4], match[5], params)
        key = finger.key()
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(finger)

    devices = []
    for index, key in enumerate(order):
        drain, gate, source, bulk, model, params = merge(groups[key])
        words = " ".join(f"{name}={value}" for name, value in params.items())
        devices.append(f"XM{index} {drain} {gate} {source} {bulk} {model} {words}")
    capacitors = [f"C{index} {a} {b} {value:.9g}" for index, ((a, b), value) in enumerate(merge_capacitors(parts).items())]
    end = next(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    lines = kept[:end] + devices + capacitors + kept[end:]
    if lines and lines[0].startswith("*"):
        lines[0] += ", MOS fingers and parallel capacitors merged by tultank.extracted"
    fingers = sum(len(group) for group in groups.values())
    return "\n".join(lines) + "\n", fingers, len(devices)


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the MOS fingers and the parallel capacitors of an extracted netlist and mend their junctions")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--schematic", type=Path, help="the cell's schematic, to restore its inner net names")
    args = parser.parse_args(argv)
    for path in (args.netlist, args.schematic):
        if path and not path.is_file():
            print(f"error: {path}: no such file", file=sys.stderr)
            return 2
    hierarchy = instances(args.schematic.read_text()) if args.schematic else ()
    text, fingers, devices = mend(args.netlist.read_text(), hierarchy)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"wrote {args.output}: {fingers} MOS fingers as {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
