import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from tultank import freq

CASES = Path(__file__).parent / "cases"


def tank(name):
    columns = freq.read(CASES / name)
    return columns["time"], columns["v(tankp)"] - columns["v(tankn)"]


# KNOWN SIGNALS

def test_sine_frequency():
    time, value = tank("sine_2g5.txt")
    assert freq.frequency(time, value) == pytest.approx(2.5e9, rel=1e-4)


def test_ngspice_layout():
    time, value = tank("ngspice_sine.txt")
    assert freq.frequency(time, value) == pytest.approx(2.4e9, rel=1e-4)
    assert freq.amplitude(time, value) == pytest.approx(0.4, rel=1e-3)


def test_amplitude_is_differential_peak():
    time, value = tank("sine_2g5.txt")
    assert freq.amplitude(time, value) == pytest.approx(0.5, rel=1e-3)


def test_rising_and_falling_edges():
    time, value = tank("sine_2g5.txt")
    rising = freq.crossings(time, value, edge="rise")
    falling = freq.crossings(time, value, edge="fall")
    period = 1 / 2.5e9
    # the sine starts upward at zero, so rising edges sit on whole periods
    assert np.allclose(rising / period, np.round(rising / period), atol=1e-3)
    assert np.allclose(falling / period - 0.5, np.round(falling / period - 0.5), atol=1e-3)


def test_swapped_sides():
    time, value = tank("sine_2g5.txt")
    assert freq.frequency(time, -value) == pytest.approx(freq.frequency(time, value), rel=1e-6)
    assert freq.amplitude(time, -value) == pytest.approx(freq.amplitude(time, value), rel=1e-3)
    first_up = freq.crossings(time, value)[0]
    first_up_swapped = freq.crossings(time, -value)[0]
    assert first_up_swapped - first_up == pytest.approx(0.5 / 2.5e9, rel=1e-3)


def test_divider_ratio():
    run = freq.Run(CASES, "sine_2g5")
    assert run.ratio(1.2) == pytest.approx(8.0, abs=1e-3)


def test_settle_time():
    time, value = tank("startup.txt")
    expected = 5e-9 + 1.5e-9 * math.log(9)
    # the envelope is sampled once a period, so allow one period of 0.42 ns
    assert freq.settle_time(time, value, 0.0) == pytest.approx(expected, abs=0.42e-9)


# PICKING THE WORST

def bank_frequencies(steps_lsb):
    inverse = np.concatenate([[0.0], np.cumsum(steps_lsb)])
    return 1 / np.sqrt(1.35e-19 + 1e-21 * inverse)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_step_in_both_orders(order):
    steps = np.ones(15)
    steps[2] += 0.3
    steps[12] -= 0.4
    steps = steps[::order]
    dnl = freq.capacitance_steps(bank_frequencies(steps))
    expected = steps / steps.mean() - 1
    assert np.allclose(dnl, expected, atol=1e-9)
    assert freq.worst(dnl) == pytest.approx(expected[np.argmax(np.abs(expected))])
    assert freq.worst(dnl) < 0


def test_step_dnl_of_one_step():
    steps = np.ones(15)
    steps[7] = 1.3
    f = bank_frequencies(steps)
    assert freq.step_dnl(f[0], f[7], f[8], f[15]) == pytest.approx(1.3 / steps.mean() - 1)


def test_reversed_bank_fails():
    with pytest.raises(freq.WaveformError):
        freq.capacitance_steps(bank_frequencies(np.ones(15))[::-1])


EXTRA_RUNS = ["bank_s0_c0", "bank_s0_c7", "bank_s0_c8", "bank_s0_c15",
              "bank_s200f_c0", "bank_s200f_c7", "bank_s200f_c8", "bank_s200f_c15", "bank_t0", "bank_t15"]


def write_run(path, frequency, amplitude, gate, channel):
    """One bank run from the steady sine case, at a frequency and amplitude, with fixed varactor nets."""
    source = freq.read(CASES / "sine_2g5.txt")
    time = source["time"] * 2.5e9 / frequency
    lines = ["time v(tankp) v(tankn) v(divout) v(xdut.xcore.g0) v(xdut.xcore.xb0_1.channelp)"]
    for t, p, n, d in zip(time, source["v(tankp)"], source["v(tankn)"], source["v(divout)"]):
        tankp, tankn = 0.6 + (p - 0.6) * amplitude / 0.5, 0.6 + (n - 0.6) * amplitude / 0.5
        lines.append(f"{t:.9e} {tankp:.7e} {tankn:.7e} {d:.7e} {gate:.4e} {channel:.4e}")
    path.write_text("\n".join(lines) + "\n")


def write_bank(folder, amplitudes, extra_amplitudes):
    """Sixteen code runs and the sensor-range and TEST runs of the bank bench.

    The gate nets climb to 1.5 V at code 15 against a grounded channel, while the TEST run
    at SCODE 15 holds its channel at 1.55 V against the bulk with 1.35 V to the gate.
    """
    frequencies = bank_frequencies(np.ones(15))
    for code, (frequency, amplitude) in enumerate(zip(frequencies, amplitudes)):
        write_run(folder / f"bank_c{code}.txt", frequency, amplitude, 0.1 * code, 0.0)
    for name, amplitude in zip(EXTRA_RUNS, extra_amplitudes):
        channel = 1.55 if name == "bank_t15" else 0.0
        write_run(folder / f"{name}.txt", frequencies[0], amplitude, 0.2, channel)


def bank_figures(folder, capsys):
    assert freq.main(["bank", "--dir", str(folder), "--vdd", "1.2"]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("order", [1, -1])
def test_bank_figures_pick_the_smallest_amplitude(tmp_path, capsys, order):
    amplitudes = np.linspace(0.45, 0.6, 16)
    amplitudes[5] = 0.41
    write_bank(tmp_path, amplitudes[::order], np.full(10, 0.5))
    figures = bank_figures(tmp_path, capsys)
    assert figures["amp_min_mv"] == pytest.approx(410, rel=2e-3)
    assert figures["dnl_worst_lsb"] < 0.01
    assert figures["ratio_min"] == pytest.approx(8, abs=2e-3)
    assert figures["divout_max_mhz"] == pytest.approx(figures["f_open_ghz"] * 125, rel=1e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_bank_amplitude_covers_sensor_range_and_test_mode(tmp_path, capsys, order):
    extra = np.linspace(0.5, 0.6, 10)
    extra[-2] = 0.405
    write_bank(tmp_path, np.full(16, 0.5), extra[::order])
    figures = bank_figures(tmp_path, capsys)
    assert figures["amp_min_mv"] == pytest.approx(405, rel=2e-3)


def test_varactor_peak_counts_channel_to_bulk(tmp_path, capsys):
    write_bank(tmp_path, np.full(16, 0.5), np.full(10, 0.5))
    assert bank_figures(tmp_path, capsys)["varactor_peak_v"] == pytest.approx(1.55)


def test_channel_without_its_gate_fails(tmp_path):
    write_run(tmp_path / "lone.txt", 2.5e9, 0.5, 0.2, 0.0)
    text = (tmp_path / "lone.txt").read_text().replace("xcore.g0", "xcore.g1", 1)
    (tmp_path / "lone.txt").write_text(text)
    with pytest.raises(freq.WaveformError):
        freq.Run(tmp_path, "lone").varactor_peak()


def test_bank_fails_without_its_test_mode_run(tmp_path, capsys):
    write_bank(tmp_path, np.full(16, 0.5), np.full(10, 0.5))
    (tmp_path / "bank_t15.txt").unlink()
    assert freq.main(["bank", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "bank_t15" in capsys.readouterr().err


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("name", ["missing.txt", "truncated.txt", "garbled.txt", "backwards.txt", "short.txt"])
def test_bad_waveform_fails(name):
    with pytest.raises(freq.WaveformError):
        freq.read(CASES / name)


def test_too_few_cycles_fails():
    time, value = tank("sine_2g5.txt")
    window = time < 2e-9
    with pytest.raises(freq.WaveformError):
        freq.frequency(time[window], value[window], cycles=10)


def test_flat_divout_fails():
    run = freq.Run(CASES, "sine_2g5")
    run.columns["v(divout)"] = np.zeros_like(run.time)
    with pytest.raises(freq.WaveformError):
        run.ratio(1.2)


def test_command_fails_on_a_truncated_run(tmp_path, capsys):
    shutil.copy(CASES / "truncated.txt", tmp_path / "tran.txt")
    assert freq.main(["tran", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "truncated" in capsys.readouterr().err


def test_divider_ratio_of_a_divide_by_four():
    run = freq.Run(CASES, "sine_2g5")
    phase = 2 * np.pi * 2.5e9 * run.time
    run.columns["v(divout)"] = np.where(np.sin(phase / 4) >= 0, 1.2, 0.0)
    # the square edges fall between samples, so allow 2.5 ps at each end of 6.4 ns
    assert run.ratio(1.2) == pytest.approx(4.0, abs=5e-3)


# UNSETTLED WINDOWS

@pytest.mark.parametrize("name", ["growing.txt", "decaying.txt"])
def test_drifting_envelope_is_refused(name):
    time, value = tank(name)
    assert freq.frequency(time, value) == pytest.approx(2.5e9, rel=1e-4)
    with pytest.raises(freq.WaveformError, match="envelope drifts"):
        freq.amplitude(time, value, cycles=20)


@pytest.mark.parametrize("name", ["chirp_up.txt", "chirp_down.txt"])
def test_drifting_period_is_refused(name):
    time, value = tank(name)
    with pytest.raises(freq.WaveformError, match="period drifts"):
        freq.frequency(time, value, cycles=20)


def test_slow_growth_passes():
    time, value = tank("slow_growth.txt")
    final = 0.45 * (1 - 0.5 * math.exp(-20e-9 / 1e-6))
    assert freq.amplitude(time, value, cycles=20) == pytest.approx(final, rel=2e-3)
    assert freq.frequency(time, value, cycles=20) == pytest.approx(2.5e9, rel=1e-4)


@pytest.mark.parametrize("phase", [0.0, np.pi])
def test_head_settle_time_ignores_ripple(tmp_path, phase):
    # 2.3 mA reached 0.3 ns after a start at 1 ns, under 0.5 mA of ripple at 5 GHz
    time = np.linspace(0, 20e-9, 20001)
    current = 2.3e-3 * np.clip((time - 1e-9) / 0.3e-9, 0, 1) + 0.5e-3 * np.sin(2 * np.pi * 5e9 * time + phase) * (time > 1.3e-9)
    lines = ["time i(vct)"] + [f"{t:.9e} {-i:.7e}" for t, i in zip(time, current)]
    (tmp_path / "head.txt").write_text("\n".join(lines) + "\n")
    settle = freq.head_settle_time(tmp_path, "head", 1e-9)
    assert 0.25e-9 < settle < 0.3e-9


# CROSSINGS

def test_crossing_figures(tmp_path, capsys):
    runs = {"c0_0": (2.9e9, 0.55), "c0_200f": (2.8e9, 0.5), "c15_0": (2.3e9, 0.5), "c15_200f": (2.25e9, 0.47),
            "c7_100f": (2.5e9, 0.5), "c7_200f": (2.45e9, 0.5), "t0": (2.85e9, 0.43), "t15": (2.3e9, 0.45)}
    for name, (frequency, amplitude) in runs.items():
        write_run(tmp_path / f"cross_{name}.txt", frequency, amplitude, 0.2, 1.4 if name == "c0_0" else 0.0)
    assert freq.main(["crossing", "--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert figures["shift_mhz"] == pytest.approx(50, rel=1e-3)
    assert figures["amp_min_mv"] == pytest.approx(430, rel=2e-3)
    assert figures["amp_max_mv"] == pytest.approx(550, rel=2e-3)
    assert figures["varactor_peak_v"] == pytest.approx(1.4)
    # the extractor corrects for the trapezoidal step, which here is the case file's sampling step
    assert figures["divout_max_mhz"] == pytest.approx(freq.Run(tmp_path, "cross_c0_0").frequency() / 8e6, rel=1e-6)
    assert figures["divout_max_mhz"] == pytest.approx(362.5, rel=2e-3)


def test_crossing_fails_without_a_run(tmp_path, capsys):
    for name in ["c0_0", "c0_200f", "c15_0", "c15_200f", "c7_100f", "c7_200f", "t0"]:
        write_run(tmp_path / f"cross_{name}.txt", 2.5e9, 0.5, 0.2, 0.0)
    assert freq.main(["crossing", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "cross_t15" in capsys.readouterr().err


# STEP CORRECTION
# A lossless LC under the trapezoidal rule turns by 2 atan(w h / 2) a step, so a run at 16 ps
# of a 2.5 GHz tank reads its frequency 0.52% low.

def test_trapezoidal_correction_known_answer():
    step, true = 16e-12, 2.5e9
    read = 2 * math.atan(math.pi * true * step) / (2 * math.pi * step)
    assert read / true - 1 == pytest.approx(-0.0052, abs=2e-4)
    assert freq.trapezoidal_frequency(read, np.full(200, step)) == pytest.approx(true, rel=1e-10)


def test_trapezoidal_correction_refuses_bad_steps():
    with pytest.raises(freq.WaveformError):
        freq.trapezoidal_frequency(2.5e9, [])
    with pytest.raises(freq.WaveformError):
        freq.trapezoidal_frequency(2.5e9, [1e-12, 0.0])
    with pytest.raises(freq.WaveformError):
        freq.trapezoidal_frequency(2.5e9, np.full(10, 400e-12))
