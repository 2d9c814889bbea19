import math

import numpy as np
import pytest

from tultank import freq

STEP = 16e-12
FALL = 50e-9
END = 171e-9
VDD = 1.2
NORMAL = 2.5e9
RUNS = [f"exit_c{code}_{sensor}" for code in (0, 15) for sensor in ("0", "200f")]


def write_exit(path, f_test=2.6e9, amplitude=0.5, notch=None, dip=0.3, growth=0.0, tail=0.0,
               channel=-0.1, lost=None, extra=None, stop=None, fall=FALL, end=END, test_high=True):
    """One TEST-exit run: a tank at f_test in TEST and NORMAL after the fall, with DIVOUT at a count of 8.

    notch is (time, depth) of a short envelope dip late in the run, growth a rise of the envelope
    before the edge, tail a rise over the run's last 40 ns. channel is the lowest reference channel
    voltage after the edge. lost and extra drop or add one tank cycle at the divider at that time,
    and stop freezes DIVOUT from that time.
    """
    time = np.arange(0, end, STEP)
    rate = np.where(time < fall, f_test, NORMAL)
    cycles = np.concatenate([[0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))])

    envelope = np.full_like(time, amplitude)
    envelope *= 1 - growth * np.clip((fall - time) / 20e-9, 0, 1)
    envelope -= (amplitude - dip) * np.exp(-np.clip(time - fall, 0, None) / 2e-9) * (time >= fall)
    envelope += tail * np.clip((time - (end - 40e-9)) / 40e-9, 0, 1)
    if notch:
        at, depth = notch
        envelope -= depth * np.exp(-((time - at) / 3e-9) ** 2)
    wave = envelope * np.sin(2 * math.pi * cycles)

    count = np.floor(cycles)
    if lost is not None:
        count -= time > lost
    if extra is not None:
        count += time > extra
    divout = VDD * (np.floor(count / 4) % 2 == 0)
    if stop is not None:
        divout = np.where(time > stop, divout[np.searchsorted(time, stop)], divout)

    test = VDD * np.clip((fall + 0.1e-9 - time) / 0.1e-9, 0, 1) if test_high else np.zeros_like(time)
    swing = 0.25 * np.sin(2 * math.pi * cycles)
    level = (channel + 0.25) + (0.6 - (channel + 0.25)) * (1 - np.exp(-np.clip(time - fall - 2e-9, 0, None) / 9e-9))
    refa = np.where(time < fall, 0.0, level + swing)
    refb = np.where(time < fall, 0.0, level - swing + 0.05)

    columns = {"time": time, "v(tankp)": 0.5 + wave / 2, "v(tankn)": 0.5 - wave / 2, "v(divout)": divout,
               "v(test)": test, "v(xdut.xsense.refa)": refa, "v(xdut.xsense.refb)": refb,
               "v(xdut.xcore.g0)": np.full_like(time, VDD),
               "v(xdut.xcore.xb0_1.channelp)": 0.3 * np.sin(2 * math.pi * cycles)}
    lines = [" ".join(columns)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")


def write_bench(folder, special=None, **options):
    """All four runs; special maps a run name to options of its own."""
    tests = {"exit_c0_0": 2.6e9, "exit_c0_200f": 2.4e9, "exit_c15_0": 2.55e9, "exit_c15_200f": 2.45e9}
    for name in RUNS:
        own = dict(options, f_test=tests[name])
        own.update((special or {}).get(name, {}))
        write_exit(folder / f"{name}.txt", **own)


def figures(folder, capsys):
    assert freq.main(["testexit", "--dir", str(folder), "--vdd", str(VDD)]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def fails(folder, capsys):
    code = freq.main(["testexit", "--dir", str(folder), "--vdd", str(VDD)])
    return code != 0 and "tultank.freq:" in capsys.readouterr().err


# KNOWN ANSWERS

def test_known_figures(tmp_path, capsys):
    write_bench(tmp_path, special={"exit_c15_0": {"notch": (120e-9, 0.08)}, "exit_c0_200f": {"channel": -0.18}})
    result = figures(tmp_path, capsys)
    assert result["amp_min_mv"] == pytest.approx(420, abs=2)
    # TEST-mode periods in normal tank periods, 8 x 2.5 / 2.6 and 8 x 2.5 / 2.4, to within the
    # 16 ps steps of the written DIVOUT
    assert result["divout_period_min"] == pytest.approx(8 * 2.5 / 2.6, abs=0.05)
    assert result["divout_period_max"] == pytest.approx(8 * 2.5 / 2.4, abs=0.05)
    assert result["ref_channel_min_v"] == pytest.approx(-0.18, abs=0.003)
    assert result["varactor_peak_v"] == pytest.approx(1.5, abs=0.002)
    assert result["amp_c0_0_end_mv"] == pytest.approx(500, rel=0.01)


def test_dip_inside_the_allowance_is_not_the_figure(tmp_path, capsys):
    write_bench(tmp_path, dip=0.1)
    assert figures(tmp_path, capsys)["amp_min_mv"] == pytest.approx(500, abs=1)


def test_peaks_are_fitted_between_samples(tmp_path, capsys):
    # sample peaks of a 2.5 GHz sine at 16 ps read up to 0.8% low
    write_bench(tmp_path)
    assert figures(tmp_path, capsys)["amp_min_mv"] == pytest.approx(500, abs=0.5)


def test_lost_and_extra_cycles_show(tmp_path, capsys):
    write_bench(tmp_path, special={"exit_c0_0": {"lost": 60e-9}})
    assert figures(tmp_path, capsys)["divout_period_max"] == pytest.approx(9, abs=0.05)
    write_bench(tmp_path, special={"exit_c15_200f": {"extra": 70e-9}})
    assert figures(tmp_path, capsys)["divout_period_min"] == pytest.approx(7, abs=0.05)


def test_stopped_divout_shows_as_a_long_period(tmp_path, capsys):
    write_bench(tmp_path, special={"exit_c15_0": {"stop": 55e-9}})
    assert figures(tmp_path, capsys)["divout_period_max"] > 100


# WORST IN BOTH ORDERS

@pytest.mark.parametrize("first, second", [("exit_c0_0", "exit_c15_200f"), ("exit_c15_200f", "exit_c0_0")])
def test_worst_in_either_run(tmp_path, capsys, first, second):
    write_bench(tmp_path, special={first: {"notch": (110e-9, 0.05), "channel": -0.05},
                                   second: {"notch": (110e-9, 0.12), "channel": -0.22}})
    result = figures(tmp_path, capsys)
    assert result["amp_min_mv"] == pytest.approx(380, abs=2)
    assert result["ref_channel_min_v"] == pytest.approx(-0.22, abs=0.003)


# REFUSED RUNS

def test_unsettled_self_test_state_is_refused(tmp_path, capsys):
    write_bench(tmp_path, special={"exit_c15_200f": {"growth": 0.1}})
    assert fails(tmp_path, capsys)


def test_unsettled_end_is_refused(tmp_path, capsys):
    write_bench(tmp_path, special={"exit_c0_200f": {"tail": 0.05}})
    assert fails(tmp_path, capsys)


def test_short_run_after_the_edge_is_refused(tmp_path, capsys):
    write_bench(tmp_path, end=160e-9)
    assert fails(tmp_path, capsys)


def test_test_that_never_falls_is_refused(tmp_path, capsys):
    write_bench(tmp_path, special={"exit_c0_0": {"test_high": False}})
    assert fails(tmp_path, capsys)


def test_missing_run_fails(tmp_path, capsys):
    write_bench(tmp_path)
    (tmp_path / "exit_c15_0.txt").unlink()
    assert fails(tmp_path, capsys)


def test_truncated_run_fails(tmp_path, capsys):
    write_bench(tmp_path)
    path = tmp_path / "exit_c0_200f.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 2)[0]]) + "\n")
    assert fails(tmp_path, capsys)


def test_garbled_run_fails(tmp_path, capsys):
    write_bench(tmp_path)
    path = tmp_path / "exit_c0_0.txt"
    lines = path.read_text().splitlines()
    lines[400] = lines[400].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert fails(tmp_path, capsys)
