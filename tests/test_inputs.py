import subprocess
from pathlib import Path

import pytest

from tultank import inputs
from tultank.inputs import InputError

ROOT = Path(__file__).resolve().parent.parent


# VALUES

@pytest.mark.parametrize("text, farads", [("100f", 100e-15), ("0.1p", 100e-15), ("1e-13", 100e-15), ("0", 0.0),
                                          ("200f", 200e-15), ("200fF", 200e-15), ("50000a", 50e-15)])
def test_capacitance_known_answers(text, farads):
    assert inputs.capacitance(text) == pytest.approx(farads, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["-5f", "abc", "201f", "0.3p", "100 f f", "", "1e-12", "nan", "5x"])
def test_capacitance_refused(text):
    with pytest.raises(InputError):
        inputs.capacitance(text)


@pytest.mark.parametrize("text, value", [("0", 0), ("7", 7), ("15", 15), (" 3 ", 3)])
def test_code_known_answers(text, value):
    assert inputs.code(text) == value


@pytest.mark.parametrize("text", ["16", "7.5", "-1", "abc", "", "0x3", "1e1"])
def test_code_refused(text):
    with pytest.raises(InputError):
        inputs.code(text)


def test_test_level_and_corner():
    assert inputs.test("1") == 1
    with pytest.raises(InputError):
        inputs.test("2")
    assert inputs.corner("slow") == "slow"
    with pytest.raises(InputError):
        inputs.corner("nokit")


def test_unreadable_limits_fail(tmp_path):
    with pytest.raises(InputError):
        inputs.corner("tt", tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner\nname = tt")
    with pytest.raises(InputError):
        inputs.corner("tt", garbled)


# MAKE TARGETS
# Each bad value must stop make at once with the module's message, before any build or simulation.

@pytest.mark.parametrize("target, setting, message", [
    ("tran", "CODE=16", "CODE=16 is outside 0 to 15"),
    ("tran", "CODE=7.5", "CODE='7.5' is not a whole number"),
    ("tran", "CSENS=-5f", "CSENS=-5f is outside 0 to 200 fF"),
    ("tran", "CSENS=abc", "CSENS='abc' is not a capacitance"),
    ("bank", "CODE=16", "CODE=16 is outside 0 to 15"),
    ("model", "CSENS=abc", "CSENS='abc' is not a capacitance"),
    ("startup", "CORNER=nokit", "CORNER='nokit' is not one of"),
])
def test_make_refuses_bad_inputs(target, setting, message):
    done = subprocess.run(["make", "-C", str(ROOT), target, setting], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert message in done.stderr
    assert "signoff" not in done.stdout


def test_make_passes_good_inputs_to_the_bench():
    done = subprocess.run(["make", "-C", str(ROOT), "-n", "tran", "CODE=3", "CSENS=0.2p", "TEST=1", "SCODE=15"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "--at code=3 --at csens=0.2p --at test=1 --at scode=15" in done.stdout
