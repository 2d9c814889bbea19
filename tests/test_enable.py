import math

import numpy as np
import pytest

from tultank import freq

STEP = 5e-12
FREQUENCY = 2.5e9
FINAL = 0.5
VDD = 1.2
CHANNEL = "v(xdut.xcore.xb0_1.channelp)"


def grow(time, start, tau, initial=1e-3):
    """Envelope that grows from initial at start with time constant tau and stops at FINAL."""
    return np.where(time < start, 0.0, np.minimum(FINAL, initial * np.exp(np.clip(time - start, 0, None) / tau)))


def bump(time, reach, share):
    """An overshoot of share of FINAL, 3 ns after reach and about 2 ns wide."""
    return FINAL * share * np.exp(-((time - reach - 3e-9) / 2e-9) ** 2)


def reach_time(start, tau, initial=1e-3):
    return start + tau * math.log(FINAL / initial)


def write(path, columns):
    names = list(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")


def tank_columns(time, envelope):
    wave = 0.5 * envelope * np.sin(2 * math.pi * FREQUENCY * time)
    return {"time": time, "v(tankp)": 0.6 + wave, "v(tankn)": 0.6 - wave}


def varactor_columns(time, peak):
    return {"v(xdut.xcore.g0)": np.full_like(time, VDD), CHANNEL: np.full_like(time, VDD - peak)}


def figures(bench, folder, capsys):
    assert freq.main([bench, "--dir", str(folder), "--vdd", str(VDD)]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def fails(bench, folder, capsys, words):
    assert freq.main([bench, "--dir", str(folder), "--vdd", str(VDD)]) == 1
    assert words in capsys.readouterr().err


# ENABLE BENCH
# EN rises at 1 ns, falls at 50 ns and returns at 55 ns; the tank decays to 3.4 mV while EN is low.
FALL, BACK = 50e-9, 55e-9


def enable_run(path, first_share=0.1, restart_share=0.15, tau=1e-9, peak=1.4, en=True):
    time = np.arange(0, 120e-9, STEP)
    first = grow(time, 1.5e-9, tau) + bump(time, reach_time(1.5e-9, tau), first_share)
    low = FINAL * np.exp(-(np.clip(time, FALL, BACK) - FALL) / 1e-9)
    restart = grow(time, BACK, tau, low[-1]) + bump(time, reach_time(BACK, tau, low[-1]), restart_share)
    envelope = np.where(time < FALL, first, np.where(time < BACK, low, restart))
    columns = tank_columns(time, envelope)
    if en:
        columns[freq.EN] = VDD * ((time > 1e-9) & ((time < FALL) | (time > BACK)))
    columns.update(varactor_columns(time, peak))
    write(path / "enable.txt", columns)


@pytest.mark.parametrize("first_share, restart_share", [(0.1, 0.15), (0.3, 0.15), (0.1, 0.4)])
def test_enable_reads_the_restart_alone(tmp_path, capsys, first_share, restart_share):
    enable_run(tmp_path, first_share, restart_share)
    result = figures("enable", tmp_path, capsys)
    assert result["peak_ratio"] == pytest.approx(1 + restart_share, abs=0.01)
    assert result["amp_mv"] == pytest.approx(500, abs=2)
    assert result["amp_before_mv"] == pytest.approx(500, abs=2)
    assert result["off_ns"] == pytest.approx(5, abs=0.01)
    assert result["varactor_peak_v"] == pytest.approx(1.4)


def test_enable_restart_time(tmp_path, capsys):
    # from 3.4 mV at EN's return with a 1 ns time constant, 90% of 0.5 V takes ln(0.45 / 0.0034) ns
    enable_run(tmp_path, tau=1e-9)
    expected = math.log(0.45 / (FINAL * math.exp(-5)))
    assert figures("enable", tmp_path, capsys)["restart_t90_ns"] == pytest.approx(expected, abs=0.4)


def test_enable_without_en_fails(tmp_path, capsys):
    enable_run(tmp_path, en=False)
    fails("enable", tmp_path, capsys, "missing v(en)")


def test_enable_without_low_fails(tmp_path, capsys):
    enable_run(tmp_path)
    columns = freq.read(tmp_path / "enable.txt")
    columns[freq.EN] = VDD * (columns["time"] > 1e-9)
    write(tmp_path / "enable.txt", columns)
    fails("enable", tmp_path, capsys, "EN must rise, fall and rise again")


def test_enable_garbled_fails(tmp_path, capsys):
    enable_run(tmp_path)
    path = tmp_path / "enable.txt"
    lines = path.read_text().splitlines()
    lines[9000] = lines[9000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    fails("enable", tmp_path, capsys, "not a number")


# POWER-UP BENCH
# The supply ramps in 5 ns, EN rises at 30 ns and the tank grows from 1 mV at 31 ns.
def powerup_run(path, enable=30e-9, tau=2e-9, drift=0.0, hbias_error=0.02, ramp=True):
    time = np.arange(0, 200e-9, STEP)
    supply = VDD * np.clip(time / 5e-9, 0, 1) if ramp else np.full_like(time, VDD)
    envelope = grow(time, enable + 1e-9, tau) * (1 + drift * time / 200e-9)
    columns = tank_columns(time, envelope)
    columns[freq.EN] = VDD * (time > enable)
    columns["v(vdd)"] = supply
    columns["v(xdut.hbias)"] = 0.6 + hbias_error * np.exp(-(time - enable) / 10e-9)
    columns["v(xdut.xamplitude.mid)"] = 0.5 * supply
    columns["v(xdut.xamplitude.set)"] = 0.714 * supply
    columns.update(varactor_columns(time, 1.3))
    write(path / "powerup.txt", columns)


def test_powerup_known_start(tmp_path, capsys):
    powerup_run(tmp_path, tau=2e-9)
    result = figures("powerup", tmp_path, capsys)
    # 1 mV to 90% of 0.5 V at 2 ns a neper, from the 1 mV onset one nanosecond after EN
    assert result["t90_ns"] == pytest.approx(2 * math.log(450), abs=0.4)
    assert result["wait_ns"] == pytest.approx(25, abs=0.1)
    assert result["hbias_error_mv"] == pytest.approx(20, abs=0.5)
    assert result["setpoint_error_pct"] == pytest.approx(0, abs=0.1)
    assert result["amp_mv"] == pytest.approx(500, abs=2)


def test_powerup_drifting_end_fails(tmp_path, capsys):
    powerup_run(tmp_path, drift=0.5)
    fails("powerup", tmp_path, capsys, "not settled")


def test_powerup_enable_before_supply_fails(tmp_path, capsys):
    powerup_run(tmp_path, enable=2e-9)
    fails("powerup", tmp_path, capsys, "before the supply")


def test_powerup_without_ramp_fails(tmp_path, capsys):
    powerup_run(tmp_path, ramp=False)
    fails("powerup", tmp_path, capsys, "does not ramp")


def test_powerup_truncated_fails(tmp_path, capsys):
    powerup_run(tmp_path)
    path = tmp_path / "powerup.txt"
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1][:40]
    path.write_text("\n".join(lines) + "\n")
    fails("powerup", tmp_path, capsys, "truncated")


# START-UP BENCH
# Each case grows from 1 mV at a known time after EN (1 ns) with its own time constant.
CASES = ("c0_0", "c0_100f", "c0_200f", "c15_100f", "c15_200f")


def startup_runs(path, taus, delay=0.3e-9, peaks=None):
    time = np.arange(0, 70e-9, STEP)
    for index, case in enumerate(CASES):
        columns = tank_columns(time, grow(time, 1e-9 + delay, taus[index]))
        columns.update(varactor_columns(time, (peaks or [1.3] * 5)[index]))
        write(path / f"start_{case}.txt", columns)
        head = -1e-3 * np.clip((time - 1e-9) / 1e-9, 0, 1)
        write(path / f"start_head_{case}.txt", {"time": time, "i(vct)": head})


@pytest.mark.parametrize("slowest", [0, 4])
def test_startup_slowest_case_in_either_order(tmp_path, capsys, slowest):
    taus = [1e-9] * 5
    taus[slowest] = 3e-9
    startup_runs(tmp_path, taus)
    result = figures("startup", tmp_path, capsys)
    assert result["t90_ns"] == pytest.approx(3 * math.log(450), abs=0.4)
    assert result["t90_enable_ns"] == pytest.approx(3 * math.log(450) + 0.3, abs=0.4)


@pytest.mark.parametrize("highest", [0, 4])
def test_startup_varactor_in_either_order(tmp_path, capsys, highest):
    peaks = [1.3] * 5
    peaks[highest] = 1.55
    startup_runs(tmp_path, [1e-9] * 5, peaks=peaks)
    assert figures("startup", tmp_path, capsys)["varactor_peak_v"] == pytest.approx(1.55)


def test_startup_without_zero_sensor_fails(tmp_path, capsys):
    startup_runs(tmp_path, [1e-9] * 5)
    (tmp_path / "start_c0_0.txt").unlink()
    fails("startup", tmp_path, capsys, "no waveform")


def test_startup_dead_tank_fails(tmp_path, capsys):
    startup_runs(tmp_path, [1e-9] * 5)
    time = np.arange(0, 70e-9, STEP)
    columns = tank_columns(time, np.full_like(time, 0.2e-3))
    columns.update(varactor_columns(time, 1.3))
    write(tmp_path / "start_c15_200f.txt", columns)
    assert freq.main(["startup", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1


# MISMATCH BENCH
def test_mismatch_amplitude(tmp_path, capsys):
    time = np.arange(34e-9, 55e-9, STEP)
    write(tmp_path / "mismatch.txt", tank_columns(time, np.full_like(time, 0.43)))
    assert figures("amplitude_mismatch", tmp_path, capsys)["amp_mv"] == pytest.approx(430, abs=1)


def test_mismatch_missing_fails(tmp_path, capsys):
    fails("amplitude_mismatch", tmp_path, capsys, "no waveform")


# PEAK FIT
# A 2.5 GHz sine sampled every 16 ps misses its top by up to 0.8% of the swing; the fit must not.
@pytest.mark.parametrize("phase", [0.0, 0.7, 2.1])
def test_fitted_peak_recovers_a_sampled_top(phase):
    time = np.arange(0, 4e-9, 16e-12)
    value = 1.2 + 0.4 * np.sin(2 * math.pi * FREQUENCY * time + phase)
    assert freq.fitted_peak(time, value) == pytest.approx(1.6, abs=2e-4)


def test_fitted_peak_picks_the_higher_top_in_either_order():
    time = np.arange(0, 8e-9, 16e-12)
    wave = np.sin(2 * math.pi * FREQUENCY * time)
    first = np.where(time < 4e-9, 0.5, 0.3) * wave
    assert freq.fitted_peak(time, first) == pytest.approx(0.5, abs=2e-4)
    assert freq.fitted_peak(time, first[::-1]) == pytest.approx(0.5, abs=2e-4)


def test_fitted_peak_of_a_flat_line():
    time = np.arange(0, 1e-9, 16e-12)
    assert freq.fitted_peak(time, np.full_like(time, 1.32)) == pytest.approx(1.32)


# PUSHING
# Two runs 100 mV apart in supply and 0.35 MHz apart in frequency push by 3.5 MHz/V.
def pushing_runs(path, low=(1.15, 2.5e9), high=(1.25, 2.5e9 + 0.35e6), wander=0.0):
    for name, (supply, frequency) in (("push_low", low), ("push_high", high)):
        time = np.arange(60e-9, 80e-9, STEP)
        phase = 2 * math.pi * frequency * (time + 0.5 * wander * (time - 60e-9) ** 2 / 20e-9)
        write(path / f"{name}.txt", {"time": time, "v(tankp)": 0.6 + 0.25 * np.sin(phase),
                                     "v(tankn)": 0.6 - 0.25 * np.sin(phase), "v(vdd)": np.full_like(time, supply)})


def test_pushing_known_slope(tmp_path, capsys):
    pushing_runs(tmp_path)
    assert figures("pushing", tmp_path, capsys)["pushing_mhz_per_v"] == pytest.approx(3.5, abs=0.05)


def test_pushing_negative_slope(tmp_path, capsys):
    pushing_runs(tmp_path, high=(1.25, 2.5e9 - 0.7e6))
    assert figures("pushing", tmp_path, capsys)["pushing_mhz_per_v"] == pytest.approx(-7, abs=0.05)


def test_pushing_swapped_supplies_fail(tmp_path, capsys):
    pushing_runs(tmp_path, low=(1.25, 2.5e9), high=(1.15, 2.5e9 + 0.35e6))
    fails("pushing", tmp_path, capsys, "not 100 mV")


def test_pushing_drifting_run_fails(tmp_path, capsys):
    # a drift of 1e-4 over 20 ns moves the last window by 100 kHz against the last but one
    pushing_runs(tmp_path, wander=1e-4)
    fails("pushing", tmp_path, capsys, "not settled")


def test_pushing_missing_run_fails(tmp_path, capsys):
    pushing_runs(tmp_path)
    (tmp_path / "push_high.txt").unlink()
    fails("pushing", tmp_path, capsys, "no waveform")


# SUPPLY STEP
# The envelope moves from 500 to 522 mV at 60 ns and back at 260 ns with a 10 ns time constant,
# so it enters the 1% band ln(22 / 5.22) time constants after each step.
UP, DOWN = 60e-9, 260e-9


def supplystep_run(path, tau=10e-9, stop=460e-9, steps=True):
    time = np.arange(0, stop, STEP)
    target = 0.5 + 0.022 * ((time >= UP) & (time < DOWN))
    envelope = np.full_like(time, 0.5)
    for edge, start, end in ((UP, 0.5, 0.522), (DOWN, 0.522, 0.5)):
        after = time >= edge
        envelope[after] = end + (start - end) * np.exp(-(time[after] - edge) / tau)
    columns = tank_columns(time, envelope)
    columns["v(vdd)"] = VDD + 0.05 * ((time >= UP) & (time < DOWN)) if steps else np.full_like(time, VDD)
    write(path / "supplystep.txt", columns)
    return target


def test_supplystep_known_settling(tmp_path, capsys):
    supplystep_run(tmp_path)
    result = figures("supplystep", tmp_path, capsys)
    assert result["amp_nominal_mv"] == pytest.approx(500, abs=1)
    assert result["amp_up_mv"] == pytest.approx(522, abs=1)
    assert result["amp_down_mv"] == pytest.approx(500, abs=1)
    # the smoothing over 10 periods (4 ns) delays the band by about 2 ns
    expected = 10 * math.log(22 / 5.22) + 2
    assert result["settle_up_ns"] == pytest.approx(expected, abs=1.5)
    assert result["settle_down_ns"] == pytest.approx(10 * math.log(22 / 5.0) + 2, abs=1.5)


def test_supplystep_slow_settling_fails(tmp_path, capsys):
    supplystep_run(tmp_path, tau=100e-9)
    fails("supplystep", tmp_path, capsys, "not settled")


def test_supplystep_without_step_fails(tmp_path, capsys):
    supplystep_run(tmp_path, steps=False)
    fails("supplystep", tmp_path, capsys, "not 50 mV")
