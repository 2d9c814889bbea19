import math

import numpy as np
import pytest

from tultank import freq

STEP = 5e-12
END = 185e-9
LOAD_IN, LOAD_OUT = 40e-9, 60e-9
TEST_UP = 80e-9


def ringing(time, start, size, share, period=8e-9):
    """A damped swing that starts at zero, peaks near size and overshoots by share of it."""
    omega = 2 * math.pi / period
    sigma = math.log(1 / share) * omega / math.pi
    age = np.clip(time - start, 0, None)
    swing = np.exp(-sigma * age) * np.sin(omega * age)
    first = math.atan(omega / sigma) / omega
    return size * swing / (math.exp(-sigma * first) * math.sin(omega * first))


def envelope_of(time, share_in, share_out, settle=True, test=True):
    amplitude = np.full_like(time, 0.5)
    amplitude -= ringing(time, LOAD_IN, 0.02, share_in) * (time < LOAD_OUT)
    amplitude += ringing(time, LOAD_OUT, 0.02, share_out) * (time < TEST_UP)
    if not settle:
        amplitude += 0.1 * np.clip((time - LOAD_IN) / 20e-9, 0, 1) * (time < LOAD_OUT)
    if test:
        amplitude -= ringing(time, TEST_UP, 0.05, 0.1)
    return amplitude


def write_loop(path, test, share_in=0.15, share_out=0.15, settle=True, channel=0.0, end=END):
    time = np.arange(0, end, STEP)
    amplitude = envelope_of(time, share_in, share_out, settle, test)
    wave = 0.5 * amplitude * np.sin(2 * math.pi * 2.5e9 * time)
    mark = ((time > LOAD_IN) & (time < LOAD_OUT)).astype(float)
    level = (test & (time > TEST_UP)).astype(float)
    columns = [time, 0.6 + wave, 0.6 - wave, mark, 1.2 * level, np.full_like(time, 1.2), np.full_like(time, channel)]
    names = ["time", "v(tankp)", "v(tankn)", "v(mark)", "v(test)", "v(xdut.xcore.g0)", "v(xdut.xcore.xb0_1.channelp)"]
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_bench(folder, **options):
    write_loop(folder / "loop_c0.txt", True, **options)
    write_loop(folder / "loop_c15.txt", False, **options)


def figures(folder, capsys):
    assert freq.main(["loop", "--dir", str(folder), "--vdd", "1.2"]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# KNOWN OVERSHOOT
# The envelope is one peak a tank period, so a swing's extreme is read to within a few percent.

@pytest.mark.parametrize("share", [0.05, 0.15, 0.3])
def test_known_overshoot(tmp_path, capsys, share):
    write_bench(tmp_path, share_in=share, share_out=share)
    assert figures(tmp_path, capsys)["overshoot_pct"] == pytest.approx(100 * share, abs=1.5)


def test_step_down_and_up_are_judged_apart(tmp_path, capsys):
    write_bench(tmp_path, share_in=0.05, share_out=0.25)
    result = figures(tmp_path, capsys)
    assert result["overshoot_c0_in_pct"] == pytest.approx(5, abs=1.5)
    assert result["overshoot_c0_out_pct"] == pytest.approx(25, abs=1.5)
    assert result["overshoot_pct"] == result["overshoot_c0_out_pct"]


def test_damped_recovery_has_no_overshoot():
    time = np.arange(0, 20e-9, 0.4e-9)
    peaks = 0.5 - 0.02 * np.exp(-time / 3e-9) * (time > 1e-9)
    assert freq.step_overshoot(time, peaks, 0.5e-9, 20e-9) == pytest.approx(0, abs=0.005)


def test_edges_and_varactor(tmp_path, capsys):
    write_bench(tmp_path, channel=1.45)
    result = figures(tmp_path, capsys)
    assert result["amp_min_edges_mv"] == pytest.approx(450, abs=2)
    assert result["amp_max_edges_mv"] == pytest.approx(505, abs=2)
    assert result["amp_c0_mv"] == pytest.approx(500, abs=1)
    assert result["amp_c0_end_mv"] == pytest.approx(500, abs=1)
    # corrected for the 5 ps sampling step as for a trapezoidal run: (w h)^2 / 12 is 0.05%
    assert result["f_c15_end_ghz"] == pytest.approx(1e-9 * freq.trapezoidal_frequency(2.5e9, np.full(100, STEP)), rel=1e-4)
    assert result["varactor_peak_v"] == pytest.approx(1.45)


# INPUTS THAT MUST FAIL

def test_unsettled_step_fails(tmp_path, capsys):
    write_bench(tmp_path, settle=False)
    assert freq.main(["loop", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "not settled" in capsys.readouterr().err


def test_garbled_run_fails(tmp_path, capsys):
    write_bench(tmp_path)
    path = tmp_path / "loop_c15.txt"
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000][:30]
    path.write_text("\n".join(lines) + "\n")
    assert freq.main(["loop", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "truncated" in capsys.readouterr().err


def test_edge_too_near_the_end_fails(tmp_path, capsys):
    write_bench(tmp_path)
    write_loop(tmp_path / "loop_c0.txt", True, end=TEST_UP + 60e-9)
    assert freq.main(["loop", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "after its last edge" in capsys.readouterr().err


def test_missing_load_step_fails(tmp_path, capsys):
    write_bench(tmp_path)
    path = tmp_path / "loop_c0.txt"
    columns = freq.read(path)
    columns["v(mark)"][:] = 0
    names = list(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")
    assert freq.main(["loop", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "load step" in capsys.readouterr().err
