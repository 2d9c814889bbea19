import numpy as np
import pytest

from tultank import freq

FREQUENCY = 2.4e9
GATES = ((20e-9, 60e-9), (80e-9, 120e-9))  # 96 tank cycles, 12 DIVOUT cycles each


def write_run(folder, counts):
    time = np.arange(0, 130e-9, 10e-12)
    tank = 0.25 * np.sin(2 * np.pi * FREQUENCY * time)
    gate = np.zeros_like(time)
    for start, stop in GATES:
        gate[(time >= start) & (time < stop)] = 1.2
    lines = ["time v(tankp) v(tankn) v(gate)"]
    lines += [f"{t:.6e} {v / 2 + 0.6:.6e} {0.6 - v / 2:.6e} {g:.3f}" for t, v, g in zip(time, tank, gate)]
    (folder / "cosim.txt").write_text("\n".join(lines) + "\n")
    if counts is not None:
        (folder / "counts.txt").write_text(counts)


def figures(capsys):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in capsys.readouterr().out.splitlines())}


# KNOWN ANSWER

def test_counts_match_the_tank(tmp_path, capsys):
    write_run(tmp_path, "0 12\n1 11\n")
    freq.cosim(tmp_path, 1.2)
    result = figures(capsys)
    assert result["expected_c0"] == pytest.approx(12.0, abs=0.01)
    assert result["f_c1_ghz"] == pytest.approx(2.4, rel=1e-4)
    assert result["count_error"] == pytest.approx(1.0, abs=0.01)


def test_half_count_is_caught(tmp_path, capsys):
    write_run(tmp_path, "0 6\n1 12\n")
    freq.cosim(tmp_path, 1.2)
    assert figures(capsys)["count_error"] == pytest.approx(6.0, abs=0.01)


def test_worst_code_in_either_order(tmp_path, capsys):
    write_run(tmp_path, "0 12\n1 15\n")
    freq.cosim(tmp_path, 1.2)
    first = figures(capsys)["count_error"]
    write_run(tmp_path, "0 15\n1 12\n")
    freq.cosim(tmp_path, 1.2)
    assert figures(capsys)["count_error"] == pytest.approx(first) == pytest.approx(3.0, abs=0.01)


# BROKEN INPUTS

def test_missing_counts_fail(tmp_path):
    write_run(tmp_path, None)
    with pytest.raises(freq.WaveformError, match="no counts"):
        freq.cosim(tmp_path, 1.2)


def test_garbled_counts_fail(tmp_path):
    write_run(tmp_path, "0 12\n1 x11\n")
    with pytest.raises(freq.WaveformError, match="unparsed"):
        freq.cosim(tmp_path, 1.2)


def test_missing_code_fails(tmp_path):
    write_run(tmp_path, "0 12\n")
    with pytest.raises(freq.WaveformError, match="code 1"):
        freq.cosim(tmp_path, 1.2)
