import math

import numpy as np
import pytest

from tultank import freq

STEP = 10e-12
EDGE = 64e-9
F_START, F_TARGET = 2.50e9, 2.45e9  # one step of the bank, code 7 to code 8


def chirp(time, frequency):
    """A tank wave whose instantaneous frequency follows the given array."""
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
    return 0.25 * np.sin(phase)


def code_step_frequency(time, settle_tau=50e-9, excursion=0.0):
    """Frequency that leaves F_START at EDGE, swings by excursion LSB in 1/f^2 and settles on F_TARGET."""
    lsb = F_TARGET ** -2 - F_START ** -2
    age = np.clip(time - EDGE, 0, None)
    share = (1 - np.exp(-age / settle_tau)) * (time > EDGE)
    bump = excursion * (age / settle_tau) * np.exp(1 - age / settle_tau) * (time > EDGE)
    inverse = F_START ** -2 + lsb * (share + bump)
    return inverse ** -0.5


def write(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_bench(folder, end=800e-9, codes="7 8", **options):
    time = np.arange(0, end, STEP)
    wave = chirp(time, code_step_frequency(time, **options))
    code0 = np.where(time < EDGE, 1.2, 0.0)
    write(folder / "codestep_run.txt", ["time", "v(tankp)", "v(tankn)", "v(code0)"],
          [time, 0.6 + wave, 0.6 - wave, code0])
    target = np.arange(34e-9, 55e-9, STEP)
    wave = 0.25 * np.sin(2 * math.pi * F_TARGET * target)
    write(folder / "codestep_target.txt", ["time", "v(tankp)", "v(tankn)"], [target, 0.6 + wave, 0.6 - wave])
    (folder / "codestep_codes.txt").write_text(codes + "\n")


def figures(folder, capsys):
    assert freq.main(["codestep", "--dir", str(folder), "--vdd", "1.2"]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# KNOWN ANSWERS
# An exponential approach with time constant tau is within 0.1 of its step after tau ln 10.

@pytest.mark.parametrize("tau", [30e-9, 80e-9])
def test_known_settling_time(tmp_path, capsys, tau):
    write_bench(tmp_path, settle_tau=tau)
    result = figures(tmp_path, capsys)
    assert result["settle_ns"] == pytest.approx(1e9 * tau * math.log(10), abs=3)
    assert result["f_start_ghz"] == pytest.approx(2.50, rel=1e-4)
    assert result["f_target_ghz"] == pytest.approx(2.45, rel=1e-4)


@pytest.mark.parametrize("excursion", [3.0, -2.0])
def test_excursion_keeps_its_sign(tmp_path, capsys, excursion):
    write_bench(tmp_path, settle_tau=40e-9, excursion=excursion)
    result = figures(tmp_path, capsys)
    # the share of the step and the bump add up near one time constant
    assert np.sign(result["excursion_lsb"]) == np.sign(excursion)
    assert abs(result["excursion_lsb"]) > abs(excursion) * 0.8
    assert result["settle_ns"] > 1e9 * 40e-9 * math.log(10)


def test_lsb_counts_the_codes(tmp_path, capsys):
    # the same frequencies read as a 7-code change make the LSB seven times smaller
    write_bench(tmp_path, settle_tau=50e-9, codes="0 7")
    result = figures(tmp_path, capsys)
    assert result["settle_ns"] == pytest.approx(1e9 * 50e-9 * math.log(70), abs=3)


# INPUTS THAT MUST FAIL

def test_unsettled_change_fails(tmp_path, capsys):
    write_bench(tmp_path, settle_tau=200e-9, end=400e-9)
    assert freq.main(["codestep", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "not settled" in capsys.readouterr().err


@pytest.mark.parametrize("codes", ["7", "7 x", "7 7", "7 16", ""])
def test_garbled_codes_fail(tmp_path, capsys, codes):
    write_bench(tmp_path, codes=codes)
    assert freq.main(["codestep", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1


def test_missing_target_fails(tmp_path, capsys):
    write_bench(tmp_path)
    (tmp_path / "codestep_target.txt").unlink()
    assert freq.main(["codestep", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "no waveform" in capsys.readouterr().err


# EXCURSION BEYOND THE SPAN
# A plain approach stays between the start and the target codes; a bump of 5 LSB leaves the
# span by about 5 LSB less the part of the step already made at the bump's peak.

def test_plain_approach_stays_inside_the_span(tmp_path, capsys):
    write_bench(tmp_path, settle_tau=40e-9)
    assert figures(tmp_path, capsys)["beyond_lsb"] < 0.02


def test_bump_leaves_the_span(tmp_path, capsys):
    write_bench(tmp_path, settle_tau=40e-9, excursion=5.0)
    result = figures(tmp_path, capsys)
    assert 4.0 < result["beyond_lsb"] < 5.0
    assert result["beyond_lsb"] <= abs(result["excursion_lsb"])
