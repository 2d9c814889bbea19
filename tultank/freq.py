"""Frequency, amplitude and start-up figures from the waveforms that the benches write.

A bench deck writes each run with ngspice's wrdata (wr_singlescale, wr_vecnames) into its
run folder, and `python3 -m tultank.freq BENCH` turns those files into figures, printed
as `name = value` lines. Anything short, garbled or out of order stops it with an error.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A waveform that cannot give a trustworthy figure."""


# READING

MIN_POINTS = 50


def read(path, needed=()):
    """Columns of a wrdata file by vector name, time first."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise WaveformError(f"{path}: empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: no header starting with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} values for {len(names)} columns (truncated?)")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < MIN_POINTS:
        raise WaveformError(f"{path}: {len(rows)} points, fewer than {MIN_POINTS}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: NaN or infinite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: time does not increase monotonically")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in needed if name not in columns]
    if missing:
        raise WaveformError(f"{path}: missing {', '.join(missing)}")
    return columns


# CROSSINGS AND FREQUENCY

def crossings(time, value, level=0.0, edge="rise"):
    """Interpolated times at which value passes level on the given edge."""
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge is rise or fall, not {edge}")
    v0, v1 = value[index] - level, value[index + 1] - level
    return time[index] + (time[index + 1] - time[index]) * (-v0) / (v1 - v0)


# SETTLING
# A window is refused when its two halves differ by more than this. A period drift
# of 0.1% is about 0.1 LSB of the bank's step, and over 20 cycles a 3% envelope drift is a
# tank still growing with a time constant of about 130 ns.
PERIOD_DRIFT = 1e-3
ENVELOPE_DRIFT = 0.03


def frequency(time, value, cycles=10, level=0.0, edge="rise", since=None):
    """Mean frequency over the last `cycles` periods (after `since`, if given)."""
    edges = crossings(time, value, level, edge)
    if since is not None:
        edges = edges[edges >= since]
    if len(edges) < cycles + 1:
        raise WaveformError(f"{len(edges)} {edge} crossings, fewer than the {cycles + 1} needed")
    edges = edges[-(cycles + 1):]
    middle = edges[cycles // 2]
    first = (middle - edges[0]) / (cycles // 2)
    second = (edges[-1] - middle) / (cycles - cycles // 2)
    drift = (second - first) / ((first + second) / 2)
    if abs(drift) > PERIOD_DRIFT:
        raise WaveformError(f"the period drifts by {100 * drift:.3g}% between the halves of the window (not settled)")
    return cycles / (edges[-1] - edges[0])


def trapezoidal_frequency(read, steps):
    """The frequency that a run read as `read` over the given time steps would have at a vanishing step.

    Each trapezoidal step turns an LC's phase by 2 atan(w h / 2) instead of w h, so a run reads low by
    about (w h)^2 / 12: 0.12% at 8 ps and 0.48% at 16 ps near 2.5 GHz. Corrected, runs at 8 and 16 ps
    agree within 0.004% at codes 0 to 15 (time-step study).
    """
    steps = np.asarray(steps, dtype=float)
    if len(steps) == 0 or np.any(steps <= 0) or not read > 0:
        raise WaveformError("no time steps to correct the frequency for")
    span = steps.sum()

    def excess(value):
        return np.sum(2 * np.arctan(math.pi * value * steps)) - 2 * math.pi * read * span

    low, high = read, 2 * read
    if excess(high) <= 0:
        raise WaveformError(f"a {steps.max() * 1e12:.3g} ps step is too coarse for {read / 1e9:.4g} GHz")
    for _ in range(100):
        middle = (low + high) / 2
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
        if high - low <= 1e-13 * read:
            break
    return (low + high) / 2


def amplitude(time, value, cycles=10, edge="rise"):
    """Peak amplitude, half the peak-to-peak value over the last `cycles` periods."""
    edges = crossings(time, value, 0.0, edge)
    if len(edges) < cycles + 1:
        raise WaveformError(f"{len(edges)} crossings, fewer than the {cycles + 1} needed for an amplitude")
    start, middle = edges[-(cycles + 1)], edges[-(cycles - cycles // 2 + 1)]
    halves = [(time >= start) & (time <= middle), time >= middle]
    first, second = ((value[half].max() - value[half].min()) / 2 for half in halves)
    drift = (second - first) / ((first + second) / 2)
    if abs(drift) > ENVELOPE_DRIFT:
        raise WaveformError(f"the envelope drifts by {100 * drift:.3g}% between the halves of the window (not settled)")
    window = time >= start
    return (value[window].max() - value[window].min()) / 2


def envelope(time, value, fitted=False):
    """Peak of |value| in each period, with the period's end time; fitted reads it with fitted_peak."""
    edges = crossings(time, value)
    if len(edges) < 3:
        raise WaveformError(f"{len(edges)} crossings, too few for an envelope")
    ends, peaks = [], []
    for start, end in zip(edges[:-1], edges[1:]):
        window = (time >= start) & (time <= end)
        if fitted and window.sum() >= 3:
            ends.append(end)
            peaks.append(fitted_peak(time[window], np.abs(value[window])))
        elif not fitted and window.any():
            ends.append(end)
            peaks.append(np.abs(value[window]).max())
    if not ends:
        raise WaveformError("no period with enough points for an envelope")
    return np.array(ends), np.array(peaks)


def settle_time(time, value, start, share=0.9, cycles=10):
    """Time from start until the envelope first reaches share of the final amplitude."""
    final = amplitude(time, value, cycles)
    ends, peaks = envelope(time, value)
    reached = np.nonzero((peaks >= share * final) & (ends >= start))[0]
    if len(reached) == 0:
        raise WaveformError("the envelope never reaches its final amplitude")
    index = reached[0]
    if index == 0:
        return ends[0] - start
    # interpolate between the last period below and the first at or above
    t0, t1, p0, p1 = ends[index - 1], ends[index], peaks[index - 1], peaks[index]
    return t0 + (t1 - t0) * (share * final - p0) / (p1 - p0) - start


# STEPS OF THE BANK

def capacitance_steps(frequencies):
    """Step DNL in LSB of the capacitance inferred from 1/f^2, one value a step."""
    inverse = 1.0 / np.asarray(frequencies, dtype=float) ** 2
    if len(inverse) < 3:
        raise WaveformError("fewer than three codes")
    lsb = (inverse[-1] - inverse[0]) / (len(inverse) - 1)
    if lsb <= 0:
        raise WaveformError("the frequency does not fall from the first code to the last")
    return np.diff(inverse) / lsb - 1.0


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def step_dnl(f_low, f_before, f_after, f_high, codes=15):
    """DNL of one step, with the LSB from the two end codes of the same sample."""
    lsb = (f_high ** -2 - f_low ** -2) / codes
    if lsb <= 0:
        raise WaveformError("the end codes are in the wrong order")
    return (f_after ** -2 - f_before ** -2) / lsb - 1.0


# BENCHES

TANKP, TANKN, DIVOUT = "v(tankp)", "v(tankn)", "v(divout)"
CHANNEL_NET = re.compile(r"(v\(.*)\.xb(\d+)_\d+\.channel[pn]\)")


def fitted_peak(time, value):
    """Largest value, each local maximum read from a parabola through it and its two neighbours.

    A sine sampled every 16 ps at 2.5 GHz can miss its top by 0.8% of its swing; the fit leaves
    under 0.01%. The vertex of a parabola whose middle point is highest stays between its outer points.
    """
    peak = float(value.max())
    middle = np.nonzero((value[1:-1] >= value[:-2]) & (value[1:-1] >= value[2:]))[0] + 1
    if len(middle) == 0:
        return peak
    t0, t1, t2 = time[middle - 1], time[middle], time[middle + 1]
    v0, v1, v2 = value[middle - 1], value[middle], value[middle + 1]
    slope_left = (v1 - v0) / (t1 - t0)
    slope_right = (v2 - v1) / (t2 - t1)
    curvature = (slope_right - slope_left) / (t2 - t0)
    bent = curvature < 0
    if not bent.any():
        return peak
    slope_left, t0, t1, v1, curvature = (x[bent] for x in (slope_left, t0, t1, v1, curvature))
    # parabola v1 + (t - t1) * (slope_left + curvature * (t - t0)), at its vertex
    vertex = np.clip((t0 + t1) / 2 - slope_left / (2 * curvature), t0, time[middle[bent] + 1])
    top = v1 + (vertex - t1) * (slope_left + curvature * (vertex - t0))
    return max(peak, float(top.max()))


class Run:
    """One transient of a bench, as its deck wrote it."""

    def __init__(self, folder, name, needed=(TANKP, TANKN)):
        self.name = name
        self.columns = read(Path(folder) / f"{name}.txt", needed)
        self.time = self.columns["time"]
        self.tank = self.columns[TANKP] - self.columns[TANKN]

    def raw_frequency(self, cycles=20):
        """The frequency as simulated, against which DIVOUT and other waveforms of the run are timed."""
        return frequency(self.time, self.tank, cycles)

    def frequency(self, cycles=20):
        """The circuit's frequency: the simulated one corrected for the trapezoidal steps in its window."""
        read = self.raw_frequency(cycles)
        window = self.time >= self.time[-1] - cycles / read
        return trapezoidal_frequency(read, np.diff(self.time[window]))

    def amplitude(self, cycles=20):
        return amplitude(self.time, self.tank, cycles)

    def ratio(self, vdd, periods=4):
        """Tank cycles per DIVOUT period over the last DIVOUT periods, from the tank's phase at each end."""
        divout = self.columns[DIVOUT]
        if divout.max() < 0.9 * vdd or divout.min() > 0.1 * vdd:
            raise WaveformError(f"{self.name}: DIVOUT does not swing rail to rail")
        tank_edges = crossings(self.time, self.tank)
        if len(tank_edges) < 2:
            raise WaveformError(f"{self.name}: the tank does not run")
        edges = crossings(self.time, divout, vdd / 2)
        edges = edges[(edges >= tank_edges[0]) & (edges <= tank_edges[-1])]
        if len(edges) < periods + 1:
            raise WaveformError(f"{self.name}: {len(edges)} DIVOUT edges beside the tank, fewer than {periods + 1}")
        first, last = edges[-(periods + 1)], edges[-1]
        phase = np.interp([first, last], tank_edges, np.arange(len(tank_edges)))
        return (phase[1] - phase[0]) / periods

    def varactor_peak(self):
        """Largest voltage on any terminal pair of any varactor whose nets the deck saved.

        Each varactor's source and drain form its channel node and its bulk is VSS, so the
        pairs are gate to channel, gate to bulk and channel to bulk. Bit K's units share gate gK.
        """
        peak = None
        for name in self.columns:
            channel = CHANNEL_NET.fullmatch(name)
            if channel:
                gate = f"{channel.group(1)}.g{channel.group(2)})"
                if gate not in self.columns:
                    raise WaveformError(f"{self.name}: {name} saved without {gate}")
                g, ch = self.columns[gate], self.columns[name]
                value = max(fitted_peak(self.time, np.abs(pair)) for pair in (g - ch, g, ch))
                peak = value if peak is None else max(peak, value)
        if peak is None:
            raise WaveformError(f"{self.name}: no varactor nets saved")
        return peak


def show(name, value):
    if not math.isfinite(value):
        raise WaveformError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def bank(folder, vdd):
    needed = (TANKP, TANKN, DIVOUT)
    runs = [Run(folder, f"bank_c{code}", needed) for code in range(16)]
    sensor_runs = [Run(folder, f"bank_s{sensor}_c{code}", needed) for sensor in ("0", "200f") for code in (0, 7, 8, 15)]
    test_runs = [Run(folder, f"bank_t{scode}", needed) for scode in (0, 15)]
    everything = runs + sensor_runs + test_runs

    frequencies = [run.frequency() for run in runs]
    for code, value in enumerate(frequencies):
        show(f"f_c{code}_ghz", value / 1e9)
    show("f_code0_ghz", frequencies[0] / 1e9)
    show("f_code15_ghz", frequencies[15] / 1e9)
    show("dnl_worst_lsb", abs(worst(capacitance_steps(frequencies))))
    highest = sensor_runs[0].frequency()
    show("f_open_ghz", highest / 1e9)
    show("divout_max_mhz", highest / 8e6)
    for run in test_runs:
        show(f"f_{run.name.removeprefix('bank_')}_ghz", run.frequency() / 1e9)

    amplitudes = [run.amplitude() for run in everything]
    for run, value in zip(everything, amplitudes):
        show(f"amp_{run.name.removeprefix('bank_')}_mv", 1e3 * value)
    show("amp_min_mv", 1e3 * min(amplitudes))
    show("amp_max_mv", 1e3 * max(amplitudes))
    show("varactor_peak_v", max(run.varactor_peak() for run in everything))
    ratios = [run.ratio(vdd) for run in everything]
    show("ratio_min", min(ratios))
    show("ratio_max", max(ratios))


def step78(folder, vdd):
    f = {code: Run(folder, f"step_c{code}").frequency() for code in (0, 7, 8, 15)}
    show("dnl_lsb", step_dnl(f[0], f[7], f[8], f[15]))


def sense(folder, vdd):
    low, high = (Run(folder, f"sense_{sensor}", (TANKP, TANKN, "v(sensp)")) for sensor in ("100f", "200f"))
    show("shift_mhz", (low.frequency() - high.frequency()) / 1e6)
    # SENSN is the TANKN net, so the electrode's DC is the mean of SENSP against TANKN
    across = low.columns["v(sensp)"] - low.columns[TANKN]
    show("electrode_dc_mv", 1e3 * np.trapezoid(across, low.time) / (low.time[-1] - low.time[0]))


def head_settle_time(folder, name, start):
    """Time from start until the head current into CT first reaches 90% of its final value."""
    head = read(Path(folder) / f"{name}.txt", ("i(vct)",))
    current = -head["i(vct)"]
    # CT carries the tank's second harmonic, so the final value is a mean, not the last sample
    final = current[head["time"] >= head["time"][-1] - 4e-9].mean()
    if final <= 0:
        raise WaveformError(f"{name}: no head current into CT")
    reached = np.nonzero((current >= 0.9 * final) & (head["time"] >= start))[0]
    if len(reached) == 0:
        raise WaveformError(f"{name}: the head current never reaches 90%")
    return head["time"][reached[0]] - start


def startup(folder, vdd, enable=1e-9):
    times, from_enable, heads, peaks = [], [], [], []
    for case in ("c0_0", "c0_100f", "c0_200f", "c15_100f", "c15_200f"):
        run = Run(folder, f"start_{case}")
        times.append(start_time(run.time, run.tank, enable))
        from_enable.append(settle_time(run.time, run.tank, enable))
        heads.append(head_settle_time(folder, f"start_head_{case}", enable))
        peaks.append(run.varactor_peak())
    show("t90_ns", max(times) * 1e9)
    show("t90_enable_ns", max(from_enable) * 1e9)
    show("head_t90_ns", max(heads) * 1e9)
    show("varactor_peak_v", max(peaks))


def tran(folder, vdd):
    run = Run(folder, "tran", (TANKP, TANKN, DIVOUT, "i(vsupply)"))
    show("f_ghz", run.frequency() / 1e9)
    show("amp_mv", run.amplitude() * 1e3)
    show("ratio", run.ratio(vdd))
    edges = crossings(run.time, run.columns[DIVOUT], vdd / 2)
    if len(edges) < 5:
        raise WaveformError("too few DIVOUT periods for the supply current")
    window = (run.time >= edges[-5]) & (run.time <= edges[-1])
    current = -np.trapezoid(run.columns["i(vsupply)"][window], run.time[window]) / (edges[-1] - edges[-5])
    show("current_ma", current * 1e3)
    show("power_mw", current * vdd * 1e3)


def drift(folder, vdd):
    cold, hot = Run(folder, "drift_cold").frequency(), Run(folder, "drift_hot").frequency()
    show("f_cold_ghz", cold / 1e9)
    show("f_hot_ghz", hot / 1e9)
    show("drift_pct", 100 * abs(hot - cold) / ((hot + cold) / 2))


# AMPLITUDE LOOP
# A step's final value is the mean envelope over the last 4 ns before the next event, and it is
# refused when the two halves of that span differ by more than 1%, since the overshoot is then
# measured against a value that is still moving. An excursion under 0.5% is no step.
STEP_FINAL = 4e-9
STEP_DRIFT = 0.01
STEP_SMALLEST = 0.005


def step_overshoot(ends, peaks, start, stop):
    """Overshoot of the envelope after a step at start, as a share of its first excursion.

    The excursion is the largest deviation from the final value; the overshoot is the largest
    deviation past the final value on the other side, after the excursion.
    """
    window = (ends > start) & (ends <= stop)
    if window.sum() < 10:
        raise WaveformError(f"{window.sum()} periods between {start * 1e9:.3g} ns and {stop * 1e9:.3g} ns, too few for a step")
    ends, peaks = ends[window], peaks[window]
    last = ends >= stop - STEP_FINAL
    halves = [last & (ends < stop - STEP_FINAL / 2), ends >= stop - STEP_FINAL / 2]
    if not all(half.any() for half in halves):
        raise WaveformError("too few periods to judge the final value of a step")
    first, second = (peaks[half].mean() for half in halves)
    final = peaks[last].mean()
    if abs(second - first) > STEP_DRIFT * final:
        raise WaveformError(f"the amplitude still moves by {100 * (second - first) / final:.3g}% "
                            f"before {stop * 1e9:.3g} ns (not settled)")
    deviation = peaks - final
    index = int(np.argmax(np.abs(deviation)))
    excursion = deviation[index]
    if abs(excursion) < STEP_SMALLEST * final:
        raise WaveformError(f"no step after {start * 1e9:.3g} ns")
    beyond = -np.sign(excursion) * deviation[index:]
    return max(0.0, float(beyond.max())) / abs(excursion)


def edges_of(time, value, level):
    """Times at which value passes level, either way, in order."""
    return np.sort(np.concatenate([crossings(time, value, level, "rise"), crossings(time, value, level, "fall")]))


# An edge is judged only from a run that goes on for this long after it and then passes the
# extractor's settled checks over its last 20 cycles.
EDGE_AFTER = 100e-9


def loop(folder, vdd):
    overshoots, lowest, highest, peaks_v = [], [], [], []
    for code, tests in ((0, 1), (15, 0)):
        run = Run(folder, f"loop_c{code}", (TANKP, TANKN, "v(mark)", "v(test)"))
        ends, peaks = envelope(run.time, run.tank)
        mark = edges_of(run.time, run.columns["v(mark)"], 0.5)
        test_edges = edges_of(run.time, run.columns["v(test)"], vdd / 2)
        if len(mark) != 2 or len(test_edges) != tests or (tests and not mark[1] < test_edges[0]):
            raise WaveformError(f"{run.name}: expected a load step in and out, then {tests} TEST edges")
        last = test_edges[-1] if tests else mark[1]
        if run.time[-1] - last < EDGE_AFTER:
            raise WaveformError(f"{run.name}: the run ends {1e9 * (run.time[-1] - last):.3g} ns after its last edge, "
                                f"under {1e9 * EDGE_AFTER:.3g} ns")
        stop = test_edges[0] if tests else run.time[-1]
        for name, start, end in (("in", mark[0], mark[1]), ("out", mark[1], stop)):
            share = step_overshoot(ends, peaks, start, end)
            show(f"overshoot_c{code}_{name}_pct", 100 * share)
            overshoots.append(share)
        if tests:
            after = ends > test_edges[0]
            lowest.append(peaks[after].min())
            highest.append(peaks[after].max())
        show(f"amp_c{code}_mv", 1e3 * peaks[(ends > mark[0] - STEP_FINAL) & (ends <= mark[0])].mean())
        show(f"f_c{code}_end_ghz", run.frequency() / 1e9)
        show(f"amp_c{code}_end_mv", 1e3 * run.amplitude())
        peaks_v.append(run.varactor_peak())
    show("overshoot_pct", 100 * max(overshoots))
    show("amp_min_edges_mv", 1e3 * min(lowest))
    show("amp_max_edges_mv", 1e3 * max(highest))
    show("varactor_peak_v", max(peaks_v))


def crossing(folder, vdd, enable=1e-9):
    needed = (TANKP, TANKN, DIVOUT)
    names = ["c0_0", "c0_200f", "c15_0", "c15_200f", "c7_100f", "c7_200f", "t0", "t15"]
    runs = {name: Run(folder, f"cross_{name}", needed) for name in names}

    show("f_open_ghz", runs["c0_0"].frequency() / 1e9)
    show("divout_max_mhz", runs["c0_0"].frequency() / 8e6)
    show("f_code15_200f_ghz", runs["c15_200f"].frequency() / 1e9)
    show("shift_mhz", (runs["c7_100f"].frequency() - runs["c7_200f"].frequency()) / 1e6)
    amplitudes = [run.amplitude() for run in runs.values()]
    show("amp_min_mv", 1e3 * min(amplitudes))
    show("amp_max_mv", 1e3 * max(amplitudes))
    show("t90_ns", 1e9 * max(settle_time(run.time, run.tank, enable) for run in runs.values()))
    show("varactor_peak_v", max(run.varactor_peak() for run in runs.values()))
    ratios = [run.ratio(vdd) for run in runs.values()]
    show("ratio_min", min(ratios))
    show("ratio_max", max(ratios))


# ENABLE AND POWER-UP
# Start-up is timed from the moment the tank first reaches 1 mV after EN. The EN edge itself puts
# 1 to 5 mV across the tank, because the sense block loads TANKP alone, so the bench's kick is
# not always what starts the growth. A settled run holds its envelope within 2% over the last
# 20 ns, which catches a bias or set point that still drifts with a time constant near 100 ns.
ONSET = 1e-3
SETTLED_SPAN = 20e-9
SETTLED_DRIFT = 0.02
EN = "v(en)"


def onset(time, value, start, level=ONSET):
    """First time at or after start at which |value| reaches level."""
    index = np.nonzero((time >= start) & (np.abs(value) >= level))[0]
    if len(index) == 0:
        raise WaveformError(f"the tank never reaches {1e3 * level:.3g} mV after {1e9 * start:.3g} ns")
    return time[index[0]]


def start_time(time, value, start):
    """Time from the tank's 1 mV onset after start until it reaches 90% of its final amplitude."""
    begin = onset(time, value, start)
    return settle_time(time, value, begin)


def settled(time, value, span=SETTLED_SPAN):
    """Final amplitude, refused unless the mean envelope of the last two spans agrees within 2%."""
    final = amplitude(time, value, 20)
    ends, peaks = envelope(time, value)
    last = ends[-1]
    early = peaks[(ends > last - 2 * span) & (ends <= last - span)]
    late = peaks[ends > last - span]
    if len(early) < 10 or len(late) < 10:
        raise WaveformError("too few periods to judge the settled amplitude")
    drift = (late.mean() - early.mean()) / late.mean()
    if abs(drift) > SETTLED_DRIFT:
        raise WaveformError(f"the envelope moves by {100 * drift:.3g}% over the last {1e9 * span:.3g} ns (not settled)")
    return final


def logic_edges(run, name, vdd):
    """Rising and falling edges of a logic net, as (time, 'rise' or 'fall') in order."""
    value = run.columns[name]
    found = [(t, "rise") for t in crossings(run.time, value, vdd / 2, "rise")]
    found += [(t, "fall") for t in crossings(run.time, value, vdd / 2, "fall")]
    return sorted(found)


def enable(folder, vdd):
    run = Run(folder, "enable", (TANKP, TANKN, EN))
    edges = logic_edges(run, EN, vdd)
    if [kind for _, kind in edges] != ["rise", "fall", "rise"]:
        raise WaveformError(f"{run.name}: EN must rise, fall and rise again, not {[kind for _, kind in edges]}")
    (_, _), (fall, _), (back, _) = edges
    before = run.time < fall
    show("amp_before_mv", 1e3 * amplitude(run.time[before], run.tank[before], 20))
    final = settled(run.time, run.tank)
    show("amp_mv", 1e3 * final)
    ends, peaks = envelope(run.time, run.tank, fitted=True)
    after = ends > back
    if after.sum() < 10:
        raise WaveformError(f"{run.name}: too few periods after EN returns")
    show("off_ns", 1e9 * (back - fall))
    show("restart_t90_ns", 1e9 * start_time(run.time, run.tank, back))
    show("peak_ratio", peaks[after].max() / final)
    show("varactor_peak_v", run.varactor_peak())


def powerup(folder, vdd):
    run = Run(folder, "powerup", (TANKP, TANKN, EN, "v(vdd)", "v(xdut.hbias)", "v(xdut.xamplitude.mid)", "v(xdut.xamplitude.set)"))
    supply = run.columns["v(vdd)"]
    if supply.max() < 0.995 * vdd or supply[0] > 0.05 * vdd:
        raise WaveformError(f"{run.name}: the supply does not ramp from 0 V to {vdd:.3g} V")
    edges = logic_edges(run, EN, vdd)
    if [kind for _, kind in edges] != ["rise"]:
        raise WaveformError(f"{run.name}: EN must rise once, not {[kind for _, kind in edges]}")
    rise = edges[0][0]
    ramped = run.time[np.nonzero(supply >= 0.995 * vdd)[0][0]]
    if rise < ramped:
        raise WaveformError(f"{run.name}: EN rises at {1e9 * rise:.3g} ns, before the supply is up at {1e9 * ramped:.3g} ns")
    show("wait_ns", 1e9 * (rise - ramped))
    final = settled(run.time, run.tank)
    show("amp_mv", 1e3 * final)
    show("t90_ns", 1e9 * start_time(run.time, run.tank, rise))

    # bias error at EN against the end of the run
    end = run.time >= run.time[-1] - 4e-9
    at_enable = np.nonzero(run.time >= rise)[0][0]
    hbias = run.columns["v(xdut.hbias)"]
    show("hbias_error_mv", 1e3 * (hbias[at_enable] - hbias[end].mean()))
    offset = run.columns["v(xdut.xamplitude.set)"] - run.columns["v(xdut.xamplitude.mid)"]
    show("setpoint_error_pct", 100 * (offset[at_enable] / offset[end].mean() - 1))
    show("varactor_peak_v", run.varactor_peak())


def amplitude_mismatch(folder, vdd):
    run = Run(folder, "mismatch")
    show("amp_mv", 1e3 * run.amplitude())


# SUPPLY CHANGES
# Pushing comes from two runs, at the nominal supply less and plus 50 mV. The change is about
# 0.01% of the frequency, so each run's last two windows of 20 cycles must agree within a tenth
# of it. After a supply step the envelope, smoothed over 10 periods, must stay within 1% of its
# settled value; the settling time runs from the step to the last period outside that band. The
# settled value is the mean of the last 20 ns, and the 20 ns before must agree within a tenth of
# the band, or a slow tail would pass for a settled one.
PUSH_CYCLES = 20
PUSH_AGREEMENT = 0.1
SUPPLY_BAND = 0.01
SUPPLY_DRIFT = 0.001
SUPPLY_SMOOTHING = 10


def last_two_frequencies(run, cycles=PUSH_CYCLES):
    """Mean frequency over the last `cycles` periods and over the `cycles` periods before them."""
    edges = crossings(run.time, run.tank)
    if len(edges) < 2 * cycles + 1:
        raise WaveformError(f"{run.name}: {len(edges)} crossings, fewer than the {2 * cycles + 1} for two windows")
    last, previous = edges[-(cycles + 1):], edges[-(2 * cycles + 1):-cycles]
    return cycles / (last[-1] - last[0]), cycles / (previous[-1] - previous[0])


def pushing(folder, vdd):
    levels, frequencies, wanders = [], [], []
    for name in ("push_low", "push_high"):
        run = Run(folder, name, (TANKP, TANKN, "v(vdd)"))
        supply = run.columns["v(vdd)"]
        if supply.max() - supply.min() > 1e-3:
            raise WaveformError(f"{run.name}: the supply moves during the run")
        last, previous = last_two_frequencies(run)
        levels.append(supply.mean())
        frequencies.append(last)
        wanders.append(abs(last - previous))
        show(f"f_{name.removeprefix('push_')}_ghz", last / 1e9)
    change = levels[1] - levels[0]
    if change < 0.05:
        raise WaveformError(f"the two runs differ by {1e3 * change:.3g} mV of supply, not 100 mV")
    shift = frequencies[1] - frequencies[0]
    if max(wanders) > PUSH_AGREEMENT * abs(shift):
        raise WaveformError(f"a run's frequency still moves by {max(wanders) / 1e3:.3g} kHz against a change of "
                            f"{shift / 1e3:.3g} kHz (not settled)")
    show("pushing_mhz_per_v", shift / change / 1e6)


def supply_settling(ends, peaks, edge, stop):
    """Settled envelope after a supply edge, and the time from the edge until it stays within the band."""
    window = (ends > edge) & (ends <= stop)
    if window.sum() < 4 * SUPPLY_SMOOTHING:
        raise WaveformError(f"{window.sum()} periods after the edge at {1e9 * edge:.3g} ns, too few")
    ends, peaks = ends[window], peaks[window]
    smooth = np.convolve(peaks, np.ones(SUPPLY_SMOOTHING) / SUPPLY_SMOOTHING, mode="valid")
    smooth_ends = ends[SUPPLY_SMOOTHING - 1:]
    late = smooth_ends > stop - SETTLED_SPAN
    early = (smooth_ends > stop - 2 * SETTLED_SPAN) & ~late
    if not early.any() or not late.any():
        raise WaveformError(f"the run after the edge at {1e9 * edge:.3g} ns is shorter than {2e9 * SETTLED_SPAN:.3g} ns")
    final = smooth[late].mean()
    if abs(smooth[early].mean() - final) > SUPPLY_DRIFT * final:
        raise WaveformError(f"the envelope after the edge at {1e9 * edge:.3g} ns still moves (not settled)")
    outside = np.nonzero(np.abs(smooth - final) > SUPPLY_BAND * final)[0]
    if len(outside) and smooth_ends[outside[-1]] > stop - SETTLED_SPAN:
        raise WaveformError(f"the envelope after the edge at {1e9 * edge:.3g} ns leaves the band in its last "
                            f"{1e9 * SETTLED_SPAN:.3g} ns (not settled)")
    settled_at = smooth_ends[outside[-1] + 1] if len(outside) else smooth_ends[0]
    return final, settled_at - edge


def supplystep(folder, vdd):
    run = Run(folder, "supplystep", (TANKP, TANKN, "v(vdd)"))
    supply = run.columns["v(vdd)"]
    low, high = supply.min(), supply.max()
    if high - low < 0.04:
        raise WaveformError(f"{run.name}: the supply steps by {1e3 * (high - low):.3g} mV, not 50 mV")
    edges = edges_of(run.time, supply, (low + high) / 2)
    if len(edges) != 2 or not supply[0] < (low + high) / 2:
        raise WaveformError(f"{run.name}: the supply must step up once and back down once")
    up, down = edges
    before = run.time < up
    show("amp_nominal_mv", 1e3 * amplitude(run.time[before], run.tank[before], 20))
    ends, peaks = envelope(run.time, run.tank)
    for name, edge, stop in (("up", up, down), ("down", down, run.time[-1])):
        final, settle = supply_settling(ends, peaks, edge, stop)
        show(f"amp_{name}_mv", 1e3 * final)
        show(f"settle_{name}_ns", 1e9 * settle)


# CODE CHANGES
# The frequency is read in windows of 10 tank cycles, every 2 cycles. A code change has
# settled once every later window lies within 0.1 LSB of the target code's own settled run,
# in capacitance inferred from 1/f^2, and it must stay there for the run's last 100 ns.
CHANGE_WINDOW = 10
CHANGE_HOP = 2
CHANGE_BAND = 0.1
CHANGE_HOLD = 100e-9


def windowed_frequency(time, value, cycles=CHANGE_WINDOW, hop=CHANGE_HOP):
    """End times and mean frequencies of sliding windows of whole cycles."""
    edges = crossings(time, value)
    if len(edges) < cycles + 1:
        raise WaveformError(f"{len(edges)} crossings, fewer than the {cycles + 1} for one window")
    starts = np.arange(0, len(edges) - cycles, hop)
    return edges[starts + cycles], cycles / (edges[starts + cycles] - edges[starts])


def read_codes(path):
    """The start and target codes that the codestep deck writes, as two integers."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no codes")
    words = path.read_text().split()
    if len(words) != 2 or not all(re.fullmatch(r"\d+", word) for word in words):
        raise WaveformError(f"{path}: unparsed codes {path.read_text().strip()!r}")
    first, second = (int(word) for word in words)
    if first == second or max(first, second) > 15:
        raise WaveformError(f"{path}: no code change from {first} to {second}")
    return first, second


def change_settling(time, tank, edge, f_target, lsb):
    """Settling time to within CHANGE_BAND LSB of f_target, and the largest excursion in LSB."""
    ends, frequencies = windowed_frequency(time, tank)
    after = ends > edge
    if not after.any():
        raise WaveformError("no window after the code edge")
    error = (frequencies[after] ** -2 - f_target ** -2) / lsb
    ends = ends[after]
    outside = np.nonzero(np.abs(error) > CHANGE_BAND)[0]
    if len(outside) and outside[-1] == len(ends) - 1:
        raise WaveformError(f"the frequency ends outside {CHANGE_BAND} LSB of the target (not settled)")
    settled = ends[outside[-1] + 1] if len(outside) else ends[0]
    if time[-1] - settled < CHANGE_HOLD:
        raise WaveformError(f"the frequency is not within {CHANGE_BAND} LSB for the run's last "
                            f"{1e9 * CHANGE_HOLD:.3g} ns (not settled)")
    return settled - edge, worst(error)


def beyond_span(time, tank, edge, f_start, f_target, lsb):
    """Largest excursion after the edge outside the span from the start code to the target, in LSB."""
    ends, frequencies = windowed_frequency(time, tank)
    error = (frequencies[ends > edge] ** -2 - f_target ** -2) / lsb
    start = (f_start ** -2 - f_target ** -2) / lsb
    low, high = min(start, 0.0), max(start, 0.0)
    return max(error.max() - high, low - error.min(), 0.0)


def codestep(folder, vdd):
    first, second = read_codes(Path(folder) / "codestep_codes.txt")
    f_target = Run(folder, "codestep_target").raw_frequency()
    run = Run(folder, "codestep_run", (TANKP, TANKN, "v(code0)"))
    edges = edges_of(run.time, run.columns["v(code0)"], vdd / 2)
    if len(edges) != 1:
        raise WaveformError(f"{run.name}: {len(edges)} edges on CODE[0], not one")
    before = run.time < edges[0]
    f_start = frequency(run.time[before], run.tank[before], 20)
    lsb = abs(f_target ** -2 - f_start ** -2) / abs(second - first)
    settle, excursion = change_settling(run.time, run.tank, edges[0], f_target, lsb)
    show("f_start_ghz", f_start / 1e9)
    show("f_target_ghz", f_target / 1e9)
    show("settle_ns", 1e9 * settle)
    show("excursion_lsb", excursion)
    show("beyond_lsb", beyond_span(run.time, run.tank, edges[0], f_start, f_target, lsb))


# MIXED-SIGNAL RUN
# The sequencer counts DIVOUT edges while its synchronised gate is high. Each end of the window
# is moved by two to three DIVOUT periods of synchroniser delay, the same on average at both
# ends, so a stored count lies within 2 of the DIVOUT cycles inside the tester-clock gate.

def read_counts(path):
    """Stored counts of the sequencer, one 'code count' line each, as the wrapper logs them."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no counts")
    counts = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2 or not all(word.isdigit() for word in words):
            raise WaveformError(f"{path}: unparsed line {line!r}")
        counts[int(words[0])] = int(words[1])
    return counts


def gate_windows(time, gate, level):
    rises = crossings(time, gate, level, "rise")
    falls = crossings(time, gate, level, "fall")
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            windows.append((rise, later[0]))
    return windows


def cosim(folder, vdd, codes=(0, 1)):
    run = Run(folder, "cosim", (TANKP, TANKN, "v(gate)"))
    counts = read_counts(Path(folder) / "counts.txt")
    windows = gate_windows(run.time, run.columns["v(gate)"], vdd / 2)
    if len(windows) < len(codes):
        raise WaveformError(f"{len(windows)} closed gates in the run, fewer than the {len(codes)} codes")
    tank_edges = crossings(run.time, run.tank)
    errors = []
    for code, (start, stop) in zip(codes, windows):
        if code not in counts:
            raise WaveformError(f"no stored count for code {code}")
        inside = tank_edges[(tank_edges >= start) & (tank_edges <= stop)]
        if len(inside) < 20:
            raise WaveformError(f"code {code}: {len(inside)} tank cycles in the gate")
        # tank cycles inside the gate, from the tank's phase at each end
        cycles = np.interp(stop, tank_edges, np.arange(len(tank_edges))) - np.interp(start, tank_edges, np.arange(len(tank_edges)))
        expected = cycles / 8
        show(f"count_c{code}", counts[code])
        show(f"expected_c{code}", expected)
        show(f"f_c{code}_ghz", cycles / (stop - start) / 1e9)
        errors.append(abs(counts[code] - expected))
    show("count_error", max(errors))


# LEAVING TEST
# TEST falls once, after a self-test state that must pass the settled checks over the 2 x 10 ns
# before the edge. Each run goes on for 120 ns after the edge and must pass them over its last
# 2 x 20 ns. The amplitude row starts 50 ns after the edge. DIVOUT periods are counted from 20 ns
# before the edge to the end and given in tank periods of the settled end. A tank cycle that the
# divider loses or adds then reads near 9 or 7, while the TEST-mode periods read 7.7 to 8.3, because
# the reference and the electrode differ. Peaks and troughs are read with fitted_peak.
EXIT_SPAN = 10e-9
EXIT_AFTER = 120e-9
EXIT_ALLOWANCE = 50e-9
TEST = "v(test)"
REFERENCE_CHANNELS = ("v(xdut.xsense.refa)", "v(xdut.xsense.refb)")


def fitted_trough(time, value):
    """Lowest value, each local minimum read from a parabola as in fitted_peak."""
    return -fitted_peak(time, -value)


def divout_periods(time, divout, vdd, start, period):
    """DIVOUT periods from start to the end, in units of period.

    The open spans before the first rising edge and after the last one count as periods at
    least that long, so a DIVOUT that stops or starts late shows as a long period.
    """
    if divout.max() < 0.9 * vdd or divout.min() > 0.1 * vdd:
        raise WaveformError("DIVOUT does not swing rail to rail")
    if not time[0] <= start < time[-1]:
        raise WaveformError(f"no record from {1e9 * start:.3g} ns")
    edges = crossings(time, divout, vdd / 2, "rise")
    edges = edges[edges >= start]
    if len(edges) < 2:
        raise WaveformError(f"{len(edges)} DIVOUT rising edges after {1e9 * start:.3g} ns, fewer than 2")
    periods = np.diff(edges) / period
    open_spans = np.array([edges[0] - start, time[-1] - edges[-1]]) / period
    return periods, open_spans


def testexit(folder, vdd):
    lowest, shortest, longest, channels, varactors = [], [], [], [], []
    for code in (0, 15):
        for sensor in ("0", "200f"):
            run = Run(folder, f"exit_c{code}_{sensor}", (TANKP, TANKN, DIVOUT, TEST) + REFERENCE_CHANNELS)
            edges = logic_edges(run, TEST, vdd)
            if [kind for _, kind in edges] != ["fall"] or run.columns[TEST][0] < vdd / 2:
                raise WaveformError(f"{run.name}: TEST must start high and fall once, not {[kind for _, kind in edges]}")
            fall = edges[0][0]
            if run.time[-1] - fall < EXIT_AFTER:
                raise WaveformError(f"{run.name}: the run ends {1e9 * (run.time[-1] - fall):.3g} ns after the TEST fall, "
                                    f"under {1e9 * EXIT_AFTER:.3g} ns")
            before = run.time < fall
            try:
                frequency(run.time[before], run.tank[before], 20)
                settled(run.time[before], run.tank[before], EXIT_SPAN)
            except WaveformError as error:
                raise WaveformError(f"{run.name}: the self-test state before the edge: {error}") from None
            show(f"amp_c{code}_{sensor}_end_mv", 1e3 * settled(run.time, run.tank))
            period = 1 / run.raw_frequency()

            ends, peaks = envelope(run.time, run.tank, fitted=True)
            late = ends > fall + EXIT_ALLOWANCE
            if late.sum() < 10:
                raise WaveformError(f"{run.name}: too few periods after the settling allowance")
            lowest.append(peaks[late].min())

            periods, open_spans = divout_periods(run.time, run.columns[DIVOUT], vdd, fall - 2 * EXIT_SPAN, period)
            shortest.append(periods.min())
            longest.append(max(periods.max(), open_spans.max()))

            after = run.time >= fall
            channels.append(min(fitted_trough(run.time[after], run.columns[name][after]) for name in REFERENCE_CHANNELS))
            varactors.append(run.varactor_peak())
    show("amp_min_mv", 1e3 * min(lowest))
    show("divout_period_min", min(shortest))
    show("divout_period_max", max(longest))
    show("varactor_peak_v", max(varactors))
    show("ref_channel_min_v", min(channels))


BENCHES = {"bank": bank, "step78": step78, "sense": sense, "startup": startup, "tran": tran, "drift": drift,
           "loop": loop, "crossing": crossing, "cosim": cosim, "codestep": codestep,
           "enable": enable, "powerup": powerup, "amplitude_mismatch": amplitude_mismatch,
           "pushing": pushing, "supplystep": supplystep, "testexit": testexit}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tultank.freq", description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="the run folder")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not math.isfinite(args.vdd):
        parser.error("no supply voltage: give --vdd or set SIGNOFF_VDD")
    try:
        BENCHES[args.bench](args.dir, args.vdd)
    except WaveformError as error:
        print(f"tultank.freq: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
