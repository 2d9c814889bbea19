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


def write_bank(folder, amplitudes):
    """Sixteen bank runs and the open-sensor run, from the steady sine case."""
    frequencies = bank_frequencies(np.ones(15))
    source = freq.read(CASES / "sine_2g5.txt")
    for code, (frequency, amplitude) in enumerate(zip(frequencies, amplitudes)):
        scale = 2.5e9 / frequency
        time = source["time"] * scale
        lines = ["time v(tankp) v(tankn) v(divout) v(xdut.xcore.g0) v(xdut.xcore.s0)"]
        for row in zip(time, source["v(tankp)"], source["v(tankn)"], source["v(divout)"]):
            t, p, n, d = row
            tankp, tankn = 0.6 + (p - 0.6) * amplitude / 0.5, 0.6 + (n - 0.6) * amplitude / 0.5
            lines.append(f"{t:.9e} {tankp:.7e} {tankn:.7e} {d:.7e} {0.1 * code:.4e} {0.0:.4e}")
        text = "\n".join(lines) + "\n"
        (folder / f"bank_c{code}.txt").write_text(text)
        if code == 0:
            (folder / "bank_open.txt").write_text(text)


@pytest.mark.parametrize("order", [1, -1])
def test_bank_figures_pick_the_smallest_amplitude(tmp_path, capsys, order):
    amplitudes = np.linspace(0.45, 0.6, 16)
    amplitudes[5] = 0.41
    write_bank(tmp_path, amplitudes[::order])
    assert freq.main(["bank", "--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["amp_min_mv"]) == pytest.approx(410, rel=2e-3)
    assert float(figures["varactor_peak_v"]) == pytest.approx(1.5)
    assert float(figures["dnl_worst_lsb"]) < 0.01
    assert float(figures["ratio_min"]) == pytest.approx(8, abs=2e-3)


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
