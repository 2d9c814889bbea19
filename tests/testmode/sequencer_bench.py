import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Optional

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, Edge, First, RisingEdge, Timer

from tultank import testmode

# TESTER CLOCK AND SEQUENCER SETTINGS
FASTEST_CLOCK = 50e6
SLOWEST_CLOCK = 10e6
GATE_LONG = 1024
GATE_SHORT = 256
SETTLE_MIN_NS = 2500.0
COUNT_TOLERANCE = 3
DONE_LIMIT_CLOCKS = 25000

# BANK SETTLING
# The channel bias settles to 0.1% of a step in 2.30 us at slow, so every code change and the
# TEST edge move the tank with this time constant. The pre-TEST code is 15, the largest move.
SETTLE_TAU_NS = 2300.0 / math.log(1000.0)
UPDATE_NS = 20.0

# A CML divider with no input runs free near this output frequency
FREE_RUNNING_DIVOUT = 200e6


@dataclass
class Case:
    name: str
    corner: str
    clock: float
    bank: Optional[Callable[[int], float]]
    expected_step: int
    gate_short: bool = False
    stop_at: Optional[int] = None
    overflow: bool = False
    notes: list = field(default_factory=list)


def load_cases(model):
    tank = model["tank_hz"]
    nominal = {corner: (lambda code, values=tank[corner]: values[code]) for corner in testmode.CORNERS}

    def planted(step, dnl):
        values = testmode.plant_step(tank["tt"], step, dnl)
        return lambda code: values[code]

    cases = [
        Case("typical", "tt", FASTEST_CLOCK, nominal["tt"], 0),
        Case("slow", "slow", FASTEST_CLOCK, nominal["slow"], 0),
        Case("fast", "fast", FASTEST_CLOCK, nominal["fast"], 0),
        Case("typical_slowest_clock", "tt", SLOWEST_CLOCK, nominal["tt"], 0),
        Case("fast_slowest_clock", "fast", SLOWEST_CLOCK, nominal["fast"], 0),
        Case("typical_short_gate", "tt", FASTEST_CLOCK, nominal["tt"], 0, gate_short=True),
    ]
    for step in (1, 15):
        for dnl, expected in ((0.6, step), (-0.6, step), (0.4, 0), (-0.4, 0)):
            sign = "plus" if dnl > 0 else "minus"
            name = f"step{step}_{sign}_{abs(dnl):.1f}_lsb".replace(".", "p")
            cases.append(Case(name, "tt", FASTEST_CLOCK, planted(step, dnl), expected))
    values = tank["tt"]
    cases += [
        Case("stuck_bank", "tt", FASTEST_CLOCK, lambda code: values[0], 1),
        Case("stuck_bit1", "tt", FASTEST_CLOCK, lambda code: values[code & ~2], 2),
        Case("reversed_bank", "tt", FASTEST_CLOCK, lambda code: values[15 - code], 1),
        Case("dead_tank", "tt", FASTEST_CLOCK, lambda code: FREE_RUNNING_DIVOUT * testmode.DIVIDE_RATIO, 1),
        Case("stopped_divout", "tt", FASTEST_CLOCK, None, 1),
        Case("divout_stops_at_code7", "tt", FASTEST_CLOCK, nominal["tt"], 7, stop_at=7),
        Case("below_slowest_clock", "fast", SLOWEST_CLOCK / 2, nominal["fast"], 1, overflow=True),
    ]
    return cases


# DIVOUT PLAYER

async def play_divout(dut, case):
    if case.bank is None:
        dut.divout_run.value = 0
        return
    tank = case.bank(15)
    dut.divout_half_ns.value = half_period_ns(tank)
    dut.divout_run.value = 1
    while True:
        target = case.bank(int(dut.scode.value)) if dut.test.value == 1 else case.bank(15)
        if abs(target - tank) < 1e-9 * target:
            await First(Edge(dut.scode), Edge(dut.test))
            continue
        await Timer(UPDATE_NS, unit="ns")
        tank = target + (tank - target) * math.exp(-UPDATE_NS / SETTLE_TAU_NS)
        dut.divout_half_ns.value = half_period_ns(tank)


def half_period_ns(tank):
    return 0.5e9 * testmode.DIVIDE_RATIO / tank


async def stop_divout(dut, code):
    while not (dut.gate.value == 1 and int(dut.scode.value) == code):
        await RisingEdge(dut.clk)
    await ClockCycles(dut.clk, 200)
    while dut.divout.value != 1:
        await Edge(dut.divout)
    dut.divout_run.value = 0


# SEQUENCE MONITOR

async def watch(dut, events):
    last = None
    while True:
        await First(Edge(dut.scode), Edge(dut.test), RisingEdge(dut.gate))
        now = get_sim_time("ns")
        if dut.test.value == 1 and last != 1:
            events.append(("test", now, 0))
        last = int(dut.test.value)
        events.append(("scode", now, int(dut.scode.value)))
        if dut.gate.value == 1:
            events.append(("gate", now, int(dut.scode.value)))


def gate_waits(events):
    """Wait before each gate, from the last SCODE change or the TEST edge, by code."""
    waits = {}
    reference = None
    code = None
    for kind, time, value in events:
        if kind == "test":
            reference, code = time, 0
        elif kind == "scode" and value != code:
            reference, code = time, value
        elif kind == "gate" and reference is not None:
            waits.setdefault(value, time - reference)
    return waits


# ONE CASE

async def run_case(dut, case, model):
    failures = []
    half_ns = 0.5e9 / case.clock
    gate = GATE_SHORT if case.gate_short else GATE_LONG
    low_ff = 0.5 * min(model["unit_step_ff"].values())
    high_ff = 1.5 * max(model["unit_step_ff"].values())
    low, high = testmode.step_limits(low_ff, high_ff, case.clock, gate)

    dut.rst_n.value = 0
    dut.test.value = 0
    dut.divout_run.value = 0
    dut.clock_half_ns.value = half_ns
    dut.gate_short.value = int(case.gate_short)
    dut.window.value = 0
    dut.step_low.value = low
    dut.step_high.value = high
    await Timer(10 * half_ns, unit="ns")
    dut.rst_n.value = 1

    events = []
    tasks = [cocotb.start_soon(watch(dut, events)), cocotb.start_soon(play_divout(dut, case))]
    if case.stop_at is not None:
        tasks.append(cocotb.start_soon(stop_divout(dut, case.stop_at)))
    await ClockCycles(dut.clk, 10)
    dut.test.value = 1

    await First(RisingEdge(dut.done), ClockCycles(dut.clk, DONE_LIMIT_CLOCKS))
    for task in tasks:
        task.cancel()
    dut.divout_run.value = 0
    if dut.done.value != 1:
        failures.append(f"no DONE within {DONE_LIMIT_CLOCKS} tester clocks")
        return failures, 0, None

    # verdict
    fail = int(dut.fail.value)
    step = int(dut.fail_step.value)
    if fail != int(case.expected_step != 0) or step != case.expected_step:
        failures.append(f"FAIL {fail} at step {step}, expected step {case.expected_step}")

    # every code, in order, after its wait, with the count the tank gives
    stored = int(dut.stored_counts.value)
    counts = [(stored >> (16 * code)) & 0xFFFF for code in range(16)]
    bad_bits = int(dut.stored_bad.value)
    bad = [bool(bad_bits >> code & 1) for code in range(16)]
    started = next((index for index, event in enumerate(events) if event[0] == "test"), len(events))
    visited = [value for kind, _, value in events[started:] if kind == "scode"]
    sweep = [code for index, code in enumerate(visited) if index == 0 or code != visited[index - 1]]
    if sweep[:16] != list(range(16)):
        failures.append(f"SCODE went {sweep[:17]}")
    waits = gate_waits(events)
    checked = 0
    for code in range(16):
        wait = waits.get(code)
        if wait is None:
            failures.append(f"code {code}: no gate")
            continue
        if wait < SETTLE_MIN_NS:
            failures.append(f"code {code}: gate opened {wait:.0f} ns after the code")
        live = case.bank is not None and (case.stop_at is None or code < case.stop_at)
        if live:
            expected = testmode.expected_count(case.bank(code), case.clock, gate)
            if expected > testmode.COUNT_FULL:
                if counts[code] != testmode.COUNT_FULL or not bad[code]:
                    failures.append(f"code {code}: count {counts[code]} (bad {bad[code]}) should saturate")
            elif abs(counts[code] - expected) > COUNT_TOLERANCE or bad[code]:
                failures.append(f"code {code}: count {counts[code]} (bad {bad[code]}), expected {expected:.1f}")
        elif not bad[code]:
            failures.append(f"code {code}: dead DIVOUT not flagged (count {counts[code]})")
        checked += 1

    # the verdict again from the stored counts, by the same integer arithmetic
    reference = testmode.judge(counts, bad, 0, low, high)
    if reference != step:
        failures.append(f"step {step} differs from the arithmetic's step {reference}")
    if case.overflow and not any(bad):
        failures.append("overflow not flagged")
    return failures, checked, {"fail": fail, "fail_step": step, "counts": counts, "bad": bad_bits}


@cocotb.test()
async def testmode_cases(dut):
    model = testmode.load_model(os.environ["TULTANK_TEST_MODE_MODEL"])
    only = os.environ.get("TESTMODE_CASES", "").split()
    results = []
    for case in load_cases(model):
        if only and case.name not in only:
            continue
        start = get_sim_time("us")
        failures, checked, seen = await run_case(dut, case, model)
        results.append({
            "name": case.name,
            "corner": case.corner,
            "clock_mhz": case.clock / 1e6,
            "expected_step": case.expected_step,
            "fail_step": None if seen is None else seen["fail_step"],
            "codes_checked": checked,
            "counts": None if seen is None else seen["counts"],
            "bad": None if seen is None else f"{seen['bad']:04x}",
            "failures": failures,
            "sim_us": round(get_sim_time("us") - start, 1),
        })
        dut._log.info("%s: %s", case.name, "; ".join(failures) or "pass")
    Path(os.environ["TESTMODE_RESULT"]).write_text(json.dumps({
        "model": model["generated_by"],
        "failures": sum(len(result["failures"]) for result in results),
        "steps": sum(result["codes_checked"] for result in results),
        "cases": results,
    }, indent=1))
