"""The sequencer's arithmetic and the TEST-mode tank frequencies that its testbench plays."""

import json
import math
from pathlib import Path

BENCH_INDUCTANCE = 2e-9
CORNERS = ("tt", "slow", "fast")
CODES = 16
DIVIDE_RATIO = 8

# Sequencer constants, as in rtl/tultank_seq.sv
SCALE_SHIFT = 44
COUNT_FLOOR = 1024
COUNT_FULL = 0xFFFF
DEFAULT_WINDOW = 8


class ModelError(ValueError):
    """A TEST-mode model file that cannot be used."""


# MODEL FILE

def load_model(path):
    """Tank frequencies by corner and SCODE, and the unit step by corner, checked."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no TEST-mode model file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("tank_hz"), dict) or not isinstance(data.get("unit_step_ff"), dict):
        raise ModelError(f"{path}: needs tank_hz and unit_step_ff")
    tank = {}
    for corner in CORNERS:
        values = data["tank_hz"].get(corner)
        if not isinstance(values, list) or len(values) != CODES:
            raise ModelError(f"{path}: tank_hz.{corner} must hold {CODES} frequencies")
        if not all(_finite(value) and 1e9 < value < 10e9 for value in values):
            raise ModelError(f"{path}: tank_hz.{corner} holds a value outside 1 to 10 GHz")
        tank[corner] = [float(value) for value in values]
    steps = {}
    for corner in CORNERS:
        value = data["unit_step_ff"].get(corner)
        if not _finite(value) or not 1 < value < 1000:
            raise ModelError(f"{path}: unit_step_ff.{corner} missing or outside 1 to 1000 fF")
        steps[corner] = float(value)
    return {"generated_by": str(data.get("generated_by", "")), "tank_hz": tank, "unit_step_ff": steps}


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# CAPACITANCE AND FREQUENCY

def capacitance(frequency, inductance=BENCH_INDUCTANCE):
    return 1.0 / ((2 * math.pi * frequency) ** 2 * inductance)


def frequency(capacitance_f, inductance=BENCH_INDUCTANCE):
    return 1.0 / (2 * math.pi * math.sqrt(inductance * capacitance_f))


def plant_step(tank_hz, step, dnl):
    """Moves the end code of step 1 (code 0) or step 15 (code 15) so that step's DNL becomes dnl.

    Only the end code moves, so the LSB, which is taken from the end codes, moves with it.
    """
    caps = [capacitance(value) for value in tank_hz]
    last = len(caps) - 1
    if step not in (1, last):
        raise ValueError(f"only steps 1 and {last} can be planted")
    others = caps[last] - caps[1] if step == 1 else caps[last - 1] - caps[0]
    # (1 + dnl) * (others + x) / last = x, with x the planted step
    planted = (1 + dnl) * others / (last - (1 + dnl))
    if step == 1:
        caps[0] = caps[1] - planted
    else:
        caps[last] = caps[last - 1] + planted
    return [frequency(value) for value in caps]


# COUNTS AND RATIOS

def expected_count(tank, tester_clock, gate):
    """DIVOUT cycles in a gate of that many tester clocks."""
    return tank / DIVIDE_RATIO * gate / tester_clock


def ratio_per_ff(tester_clock, gate, inductance=BENCH_INDUCTANCE):
    """Change of the sequencer's 2^44/N^2 figure for 1 fF more tank capacitance."""
    return 2.0 ** SCALE_SHIFT * DIVIDE_RATIO ** 2 * 4 * math.pi ** 2 * inductance * tester_clock ** 2 / gate ** 2 * 1e-15


def step_limits(low_ff, high_ff, tester_clock, gate):
    """Register values of the absolute step limits, rounded inwards."""
    scale = ratio_per_ff(tester_clock, gate)
    low = math.ceil(low_ff * scale)
    high = math.floor(high_ff * scale)
    if not 0 < low <= high < 1 << 20:
        raise ValueError(f"limits {low} and {high} do not fit the 20-bit registers")
    return low, high


def ratio(count):
    return (((1 << SCALE_SHIFT) // count) // count) if count >= COUNT_FLOOR else 0


def judge(counts, bad, window=0, low=1, high=(1 << 20) - 1):
    """The sequencer's verdict on 16 stored counts: the first failing step, or 0."""
    if len(counts) != CODES or len(bad) != CODES:
        raise ValueError(f"need {CODES} counts and flags")
    window = window or DEFAULT_WINDOW
    low = max(low, 1)
    ratios = [0 if bad[code] else ratio(counts[code]) for code in range(CODES)]
    span = ratios[-1] - ratios[0]
    for k in range(1, CODES):
        step = ratios[k] - ratios[k - 1]
        error = 15 * step - span
        outside = not bad[0] and not bad[-1] and 16 * abs(error) > window * span
        if bad[k] or bad[k - 1] or step < low or step > high or outside:
            return k
    return 0
