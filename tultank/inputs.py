"""Checks of a design run's codes, TEST level, sensor and corner before anything is built or simulated.

The Makefile runs `python3 -m tultank.inputs` while it reads its own rules, so a bad value
stops make with this module's message and a non-zero exit. Standard library only, because
it runs before the project's environment exists.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

CODES = 16
SENSOR_RANGE = (0.0, 200e-15)
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "tultank.limits.toml"
SCALES = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


class InputError(ValueError):
    """A value that a design run must not be started with."""


def code(text, name="CODE"):
    """A coarse code, an integer from 0 to 15 written as digits."""
    text = str(text).strip()
    if not re.fullmatch(r"\d+", text):
        raise InputError(f"{name}={text!r} is not a whole number from 0 to {CODES - 1}")
    value = int(text)
    if value >= CODES:
        raise InputError(f"{name}={text} is outside 0 to {CODES - 1}")
    return value


def capacitance(text, name="CSENS"):
    """A sensor capacitance such as 100f, 0.1p, 1e-13 or 0, in farads, from 0 to 200 fF."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*([afpn])?f?\s*", str(text), re.I)
    if not match:
        raise InputError(f"{name}={text!r} is not a capacitance such as 100f")
    value = float(match[1]) * SCALES[match[2] and match[2].lower()]
    if not SENSOR_RANGE[0] <= value <= SENSOR_RANGE[1] * (1 + 1e-9):
        raise InputError(f"{name}={text} is outside 0 to {SENSOR_RANGE[1] * 1e15:.0f} fF")
    return value


def test(text):
    """The TEST pin's level, 0 or 1."""
    text = str(text).strip()
    if text not in ("0", "1"):
        raise InputError(f"TEST={text!r} is not 0 or 1")
    return int(text)


def corner(text, limits=LIMITS):
    """A corner named in the locked limits."""
    try:
        names = [entry["name"] for entry in tomllib.loads(Path(limits).read_text())["corner"]]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"cannot read the corners from {limits}: {error}") from None
    if text not in names:
        raise InputError(f"CORNER={text!r} is not one of {', '.join(names)}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tultank.inputs", description=__doc__.splitlines()[0])
    parser.add_argument("--code", default="7")
    parser.add_argument("--scode", default="0")
    parser.add_argument("--test", default="0")
    parser.add_argument("--csens", default="100f")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        code(args.code)
        code(args.scode, "SCODE")
        test(args.test)
        capacitance(args.csens)
        corner(args.corner)
    except InputError as error:
        print(f"tultank.inputs: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
