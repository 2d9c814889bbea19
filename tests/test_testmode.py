import json
import math

import pytest

from tultank import freq, testmode

# 2.5 GHz on 2 nH needs 2.026 pF
TANK_2G5_PF = 2.0264


def model_file(tmp_path, data):
    path = tmp_path / "model_test_mode.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def uniform_bank(first_hz=2.95e9, step_ff=67.0):
    first = testmode.capacitance(first_hz)
    return [testmode.frequency(first + code * step_ff * 1e-15) for code in range(16)]


def good_model():
    bank = uniform_bank()
    return {"generated_by": "test", "tank_hz": {corner: bank for corner in testmode.CORNERS},
            "unit_step_ff": {"tt": 67.0, "slow": 76.0, "fast": 58.0}}


# CAPACITANCE AND DNL

def test_capacitance_known_answer():
    assert testmode.capacitance(2.5e9) * 1e12 == pytest.approx(TANK_2G5_PF, rel=1e-4)
    assert testmode.frequency(TANK_2G5_PF * 1e-12) == pytest.approx(2.5e9, rel=1e-4)


def test_uniform_bank_has_no_dnl():
    assert max(abs(value) for value in freq.capacitance_steps(uniform_bank())) < 1e-9


@pytest.mark.parametrize("step, dnl", [(1, 0.6), (1, -0.6), (15, 0.4), (15, -0.4)])
def test_planted_step_has_its_dnl(step, dnl):
    bank = testmode.plant_step(uniform_bank(), step, dnl)
    steps = freq.capacitance_steps(bank)
    assert steps[step - 1] == pytest.approx(dnl, abs=1e-9)
    # only the end code moved, so a larger step raises code 0's frequency
    if step == 1:
        assert (bank[0] > uniform_bank()[0]) == (dnl > 0)
        assert bank[1:] == pytest.approx(uniform_bank()[1:], rel=1e-12)
    else:
        assert (bank[15] < uniform_bank()[15]) == (dnl > 0)


def test_inner_step_cannot_be_planted():
    with pytest.raises(ValueError):
        testmode.plant_step(uniform_bank(), 7, 0.6)


# SEQUENCER ARITHMETIC

def test_count_known_answer():
    # 2.4 GHz gives 300 MHz at DIVOUT, and 1024 clocks at 50 MHz last 20.48 us
    assert testmode.expected_count(2.4e9, 50e6, 1024) == pytest.approx(6144)


def test_ratio_per_ff_matches_the_counts():
    # 1 fF more on 2.026 pF moves 2^44/N^2 by ratio_per_ff, to first order
    tank = 2.5e9
    before = testmode.expected_count(tank, 50e6, 1024)
    after = testmode.expected_count(testmode.frequency(testmode.capacitance(tank) + 1e-15), 50e6, 1024)
    change = 2.0 ** 44 / after ** 2 - 2.0 ** 44 / before ** 2
    assert testmode.ratio_per_ff(50e6, 1024) == pytest.approx(change, rel=1e-3)
    # four times the clock for the same gate is sixteen times the figure
    assert testmode.ratio_per_ff(10e6, 1024) == pytest.approx(testmode.ratio_per_ff(50e6, 1024) / 25)


def test_step_limits_round_inwards():
    low, high = testmode.step_limits(29.0, 114.0, 50e6, 1024)
    scale = testmode.ratio_per_ff(50e6, 1024)
    assert low == math.ceil(29.0 * scale) and high == math.floor(114.0 * scale)
    assert 200 < scale < 220
    with pytest.raises(ValueError):
        testmode.step_limits(29.0, 114.0, 50e6, 64)


def test_ratio_floor():
    assert testmode.ratio(1024) == 1 << 24
    assert testmode.ratio(1023) == 0
    assert testmode.ratio(2048) == 1 << 22


def judge_bank(bank, clock=50e6, gate=1024, low_ff=29.0, high_ff=114.0):
    counts = [round(testmode.expected_count(value, clock, gate)) for value in bank]
    low, high = testmode.step_limits(low_ff, high_ff, clock, gate)
    return testmode.judge(counts, [False] * 16, 0, low, high)


def test_judge_passes_a_good_bank():
    assert judge_bank(uniform_bank()) == 0


@pytest.mark.parametrize("step, dnl, expected", [(1, 0.6, 1), (1, -0.6, 1), (15, 0.6, 15), (15, -0.6, 15),
                                                 (1, 0.4, 0), (15, -0.4, 0)])
def test_judge_window(step, dnl, expected):
    assert judge_bank(testmode.plant_step(uniform_bank(), step, dnl)) == expected


def test_judge_absolute_limits():
    bank = uniform_bank()
    assert judge_bank([bank[0]] * 16) == 1
    assert judge_bank(bank[::-1]) == 1
    # steps of 67 fF against a floor of 70 fF: every step is too small, in both orders of the limits
    assert judge_bank(bank, low_ff=70.0, high_ff=114.0) == 1
    assert judge_bank(bank, low_ff=29.0, high_ff=60.0) == 1


def test_judge_points_at_a_dead_code():
    counts = [round(testmode.expected_count(value, 50e6, 1024)) for value in uniform_bank()]
    bad = [code >= 7 for code in range(16)]
    assert testmode.judge(counts, bad, 0, 1, (1 << 20) - 1) == 7


def test_judge_needs_sixteen_codes():
    with pytest.raises(ValueError):
        testmode.judge([5000] * 15, [False] * 15)


# MODEL FILE

def test_model_loads(tmp_path):
    model = testmode.load_model(model_file(tmp_path, good_model()))
    assert model["tank_hz"]["tt"][0] == pytest.approx(2.95e9)
    assert model["unit_step_ff"]["fast"] == 58.0


def test_missing_model_fails(tmp_path):
    with pytest.raises(testmode.ModelError):
        testmode.load_model(tmp_path / "absent.json")


@pytest.mark.parametrize("damage", ["truncated", "short_list", "megahertz", "no_step", "text"])
def test_garbled_model_fails(tmp_path, damage):
    data = good_model()
    if damage == "truncated":
        data = json.dumps(data)[:200]
    elif damage == "short_list":
        data["tank_hz"]["slow"] = data["tank_hz"]["slow"][:15]
    elif damage == "megahertz":
        data["tank_hz"]["fast"] = [value / 1e6 for value in data["tank_hz"]["fast"]]
    elif damage == "no_step":
        del data["unit_step_ff"]["tt"]
    elif damage == "text":
        data["tank_hz"]["tt"][3] = "2.8e9"
    with pytest.raises(testmode.ModelError):
        testmode.load_model(model_file(tmp_path, data))
