import sys
from pathlib import Path

import pytest

pytest.importorskip("klayout.db")
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import make_layouts  # noqa: E402
from tultank import rules  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return make_layouts.write(tmp_path_factory.mktemp("layouts"))


def violations(cases, name):
    """Only the rules that found something."""
    return {rule: count for rule, count in rules.measure(cases / f"{name}.gds").items() if count}


# PASSING LAYOUT
def test_clean_layout_passes(cases, capsys):
    assert rules.main([str(cases / "clean.gds")]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == len(rules.SPACINGS) + 1
    assert "LU.b violations = 0" in printed


# LU.B
def test_n_plus_beyond_reach(cases):
    assert violations(cases, "latchup_far") == {"LU.b": 2}
    assert rules.main([str(cases / "latchup_far.gds")]) == 1


def test_n_plus_just_inside_reach(cases):
    assert violations(cases, "latchup_inside") == {}


def test_tie_without_contact_does_not_count(cases):
    assert violations(cases, "latchup_open_tie") == {"LU.b": 1}


# WIDE-LINE SPACING
@pytest.mark.parametrize("name, expected", [
    ("metal1_close", {"M1.e": 3}),
    ("metal1_very_wide", {"M1.f": 1}),
    ("metaln_close", {"M2.e": 1, "M3.e": 1, "M4.e": 1, "M5.e": 1}),
    ("metaln_very_wide", {"M3.f": 2}),
    ("topmetal2_close", {"TM2.bR": 1}),
])
def test_close_lines_are_found(cases, name, expected):
    assert violations(cases, name) == expected
    assert rules.main([str(cases / f"{name}.gds")]) == 1


@pytest.mark.parametrize("name", ["metal1_inside", "metaln_inside", "topmetal2_inside"])
def test_lines_at_the_limits_pass(cases, name):
    assert violations(cases, name) == {}


# BAD INPUT
@pytest.mark.parametrize("name", ["missing", "garbled", "no_psd"])
def test_bad_input_fails(cases, name, capsys):
    assert rules.main([str(cases / f"{name}.gds")]) == 2
    assert "error:" in capsys.readouterr().err
