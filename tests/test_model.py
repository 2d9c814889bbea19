import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tultank import model
from tultank.model import Blocks, Branch, Core, ModelError, Shunt, Tank

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
OMEGA = 2 * math.pi * 2.5e9


# EQUATIONS

def test_lc_frequency_known_answer():
    # 2 nH with 2.0264 pF resonates at 2.5 GHz; double either and the answer falls by 1/sqrt(2)
    assert model.lc_frequency(2e-9, 2.0264e-12) == pytest.approx(2.5e9, rel=1e-4)
    assert model.lc_frequency(4e-9, 2.0264e-12) == pytest.approx(2.5e9 / math.sqrt(2), rel=1e-4)


def test_series_to_parallel_at_known_q():
    # 100 fF in series with the resistance that gives Q 2 at 2.5 GHz acts as 80 fF in parallel
    resistance = 1 / (2 * OMEGA * 100e-15)
    assert model.series_quality(resistance, 100e-15, OMEGA) == pytest.approx(2.0)
    assert model.parallel_capacitance(resistance, 100e-15, OMEGA) == pytest.approx(80e-15, rel=1e-9, abs=0)
    admittance = model.series_admittance(resistance, 100e-15, OMEGA)
    assert admittance.imag / OMEGA == pytest.approx(80e-15, rel=1e-9, abs=0)
    assert admittance.real == pytest.approx(OMEGA * 100e-15 / 2 * 0.8, rel=1e-9, abs=0)


def test_series_from_admittance_round_trip():
    admittance = model.series_admittance(7.0, 123e-15, OMEGA)
    resistance, capacitance = model.series_from_admittance(admittance, OMEGA)
    assert resistance == pytest.approx(7.0, rel=1e-9)
    assert capacitance == pytest.approx(123e-15, rel=1e-9, abs=0)
    with pytest.raises(ModelError):
        model.series_from_admittance(1 / (1j * OMEGA * 2e-9), OMEGA)  # an inductor


def blocks(frequency, fixed=1e-12, off=Branch(1e-9, 50e-15), on=Branch(1e-9, 60e-15), conductance=(0.0, -20e-3)):
    """One band of a tank with a core whose conductance falls by 20 mS from 0.4 to 0.6 V."""
    core = Core((0.4, 0.6), (Shunt(fixed, conductance[0]), Shunt(fixed, conductance[1])))
    return Blocks(frequency, on, off, on, 1e-9, 1.0, Shunt(0.0), Shunt(0.0), core, {}, {})


def lossless_tank(fixed=1e-12):
    """A tank whose answer is the plain LC equation: no resistance anywhere, 10 fF a unit step."""
    return Tank((blocks(2.2e9, fixed), blocks(2.9e9, fixed)))


def test_tank_against_lc_equation(monkeypatch):
    monkeypatch.setattr(model, "INDUCTOR_RESISTANCE", 0.0)
    monkeypatch.setattr(model, "ELECTRODE_RESISTANCE", 0.0)
    tank = lossless_tank()
    for code in (0, 7, 15):
        total = 1e-12 + 15 * 50e-15 + code * 10e-15 + 300e-15
        assert tank.frequency(code, 100e-15) == pytest.approx(model.lc_frequency(2e-9, total), rel=1e-6)


def test_more_code_and_sensor_lower_the_frequency():
    tank = lossless_tank()
    assert tank.frequency(15) < tank.frequency(8) < tank.frequency(7) < tank.frequency(0)
    assert tank.frequency(7, 200e-15) < tank.frequency(7, 0.0)


def test_blocks_are_read_at_the_operating_frequency(monkeypatch):
    # the fixed part reads 1.0 pF at 2.2 GHz and 1.1 pF at 2.9 GHz; the answer must be the LC frequency
    # of the parts as interpolated to that answer, not to either bench frequency
    monkeypatch.setattr(model, "INDUCTOR_RESISTANCE", 0.0)
    monkeypatch.setattr(model, "ELECTRODE_RESISTANCE", 0.0)
    tank = Tank((blocks(2.2e9, 1.0e-12), blocks(2.9e9, 1.1e-12)))
    frequency = tank.frequency(7, 100e-15)
    fixed = 1.0e-12 + (frequency - 2.2e9) / 0.7e9 * 0.1e-12
    assert frequency == pytest.approx(model.lc_frequency(2e-9, fixed + 15 * 50e-15 + 70e-15 + 300e-15), rel=1e-6)
    assert sum(tank.fixed(7).values()) == pytest.approx(fixed, rel=1e-6)
    assert lossless_tank(1.0e-12).frequency(7) > frequency > lossless_tank(1.1e-12).frequency(7)


def test_fixed_part_is_the_sum_of_the_blocks(monkeypatch):
    # the fixed part comes from the blocks alone: adding a load across the tank moves every code
    monkeypatch.setattr(model, "INDUCTOR_RESISTANCE", 0.0)
    monkeypatch.setattr(model, "ELECTRODE_RESISTANCE", 0.0)
    plain = lossless_tank()
    loaded = lossless_tank()
    for band in loaded.bands:
        band.loads["divider"] = Shunt(20e-15, 0.0)
    assert sum(loaded.fixed(0).values()) - sum(plain.fixed(0).values()) == pytest.approx(20e-15, rel=1e-6)
    for code in (0, 15):
        total = 1.02e-12 + 15 * 50e-15 + code * 10e-15 + 300e-15
        assert loaded.frequency(code, 100e-15) == pytest.approx(model.lc_frequency(2e-9, total), rel=1e-6)


def test_common_mode_balances_the_loss():
    # the core's conductance falls by 0.1 S/V from 0 at 0.4 V, so 3.2 mS of loss puts the level at 0.432 V
    core = Core((0.4, 0.6), (Shunt(0.0, 0.0), Shunt(0.0, -20e-3)))
    assert core.balance(3.2e-3) == pytest.approx(0.432)
    assert core.at(0.5).conductance == pytest.approx(-10e-3)
    with pytest.raises(ModelError, match="does not fall"):
        Core((0.4, 0.6), (Shunt(0.0, -2e-3), Shunt(0.0, 0.0))).balance(1e-3)
    with pytest.raises(ModelError, match="common mode"):
        core.check(0.9)


def test_no_resonance_outside_the_band():
    # 10 pF of fixed capacitance resonates near 1.1 GHz, far below the bench frequencies
    with pytest.raises(ModelError, match="no resonance"):
        lossless_tank(10e-12).frequency(0)


def test_inductor_loss_lowers_the_frequency():
    # Q 10 lowers the resonance by about 1/(2 Q^2)
    lossless = 1 / (2 * math.pi * math.sqrt(2e-9 * 2e-12))
    tiny = Branch(1e-9, 1e-18)
    tank = Tank(tuple(blocks(frequency, 2e-12, tiny, tiny) for frequency in (2.2e9, 2.9e9)), test=True)
    assert tank.frequency(0) / lossless == pytest.approx(1 - 0.5 / 100, abs=5e-4)


def test_trapezoidal_correction_known_answer():
    # an LC at 2.5 GHz run at a fixed step h reads low by about (w h)^2 / 12
    true, step = 2.5e9, 8e-12
    read = 2 * np.arctan(math.pi * true * step) / (2 * math.pi * step)
    assert read / true - 1 == pytest.approx(-(2 * math.pi * true * step) ** 2 / 12, rel=0.02)
    assert model.trapezoidal_frequency(read, np.full(100, step)) == pytest.approx(true, rel=1e-9)
    with pytest.raises(ModelError):
        model.trapezoidal_frequency(read, [])


def test_whole_deck_names_its_own_step_and_length():
    # the printout takes the step and the stop time from the deck that runs
    deck = model.Transient.of("whole")
    text = (ROOT / "benches" / "model" / "whole.sp").read_text()
    words = [line.split() for line in text.splitlines() if line.strip().startswith("tran ")][0]
    assert deck.step == pytest.approx(model.spice_value(words[4]))
    assert deck.stop == pytest.approx(model.spice_value(words[2]))
    assert deck.describe() == f"one {deck.stop * 1e9:.3g} ns run, trapezoidal at {deck.step * 1e12:.3g} ps"
    assert model.spice_value("8p") == pytest.approx(8e-12) and model.spice_value("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(ModelError):
        model.spice_value("eight")


def test_a_run_that_stops_short_of_its_deck_fails():
    deck = model.Transient(8e-12, 26e-9, 15e-9)
    run = model.Measured(2.5e9, 2.503e9, 8e-12, 26e-9, 0.5, 0.4, 0.45)
    assert run.check(deck) is run
    with pytest.raises(ModelError, match="stopped at 20"):
        model.Measured(2.5e9, 2.503e9, 8e-12, 20e-9, 0.5, 0.4, 0.45).check(deck)
    with pytest.raises(ModelError, match="asks for one 26 ns run, trapezoidal at 8 ps"):
        model.Measured(2.5e9, 2.503e9, 16e-12, 26e-9, 0.5, 0.4, 0.45).check(deck)


def test_loads_bench_takes_the_top_level_apart(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    cells = model.cells_text("")
    text = model.loads_text(cells)
    body = text[text.index(".subckt tultank_loads"):text.index(".ends tultank_loads")]
    assert "tultank_core" not in body and "tultank_sense" not in body
    assert "tankp_amplitude tankn_amplitude ct_amplitude" in body
    assert "tankp_divider tankn_divider" in body and "ct_head" in body
    for probe in ("vprobe_amplitude_p tankp", "vprobe_divider_n tankn", "vprobe_head_ct ct", "vprobe_wiring_ct ct"):
        assert probe in text
    # a block that loads the tank without a probe of its own cannot be measured
    extra = cells.replace(".ends tultank\n", "xextra tankp tankn vss tultank_pair\n.ends tultank\n", 1)
    with pytest.raises(ModelError, match="no probe"):
        model.loads_text(extra)


def test_leeson_known_answer():
    # a lossy tank alone: L = 4kT R (f0 / (2 Q df))^2 / A^2, -132.7 dBc/Hz for 300 ohm, Q 10, 0.5 V, 2.5 GHz
    current = 4 * model.BOLTZMANN * 300 / 300
    value = model.leeson(10, 300, 0.5, 2.5e9, current)
    expected = 10 * math.log10(4 * model.BOLTZMANN * 300 * 300 * (2.5e9 / (2 * 10 * 1e6)) ** 2 / 0.25)
    assert value == pytest.approx(expected)
    assert value == pytest.approx(-125.1, abs=0.1)
    assert model.leeson(10, 300, 1.0, 2.5e9, current) == pytest.approx(value - 6.02, abs=0.01)


def test_fundamental_of_a_known_sine():
    time = np.linspace(0, 4e-9, 4001)
    value = 0.3 * np.sin(2 * math.pi * 2.5e9 * time)
    phasor = model.fundamental(time, value, 2.5e9)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(-math.pi / 2, abs=1e-3)
    with pytest.raises(ModelError):
        model.fundamental(time[:1000], value[:1000], 2.5e9)  # under 8 cycles


def test_capacitor_admittance_from_waveforms():
    # i = C dv/dt into the block, which ngspice reports as minus the source current
    time = np.linspace(0, 6e-9, 6001)
    drive = 0.25 * np.sin(OMEGA * time)
    current = 100e-15 * 0.25 * OMEGA * np.cos(OMEGA * time)
    columns = {"time": time, "v(p)": 0.5 + drive, "v(n)": 0.5 - drive, "i(vp)": -current, "i(vn)": current}
    admittance = model.differential_admittance(columns, "v(p)", "v(n)", "i(vp)", "i(vn)", 2.5e9)
    # the differential capacitance of 100 fF from each node to its source in series: 50 fF
    assert admittance.imag / OMEGA == pytest.approx(50e-15, rel=1e-3, abs=0)
    columns["i(vp)"], columns["i(vn)"] = current, -current
    assert model.differential_admittance(columns, "v(p)", "v(n)", "i(vp)", "i(vn)", 2.5e9).imag < 0


# CELL-BENCH OUTPUT

def write_unit(folder, lines):
    (folder / "unit.txt").write_text("\n".join(lines) + "\n")


def test_missing_unit_output_fails(tmp_path):
    with pytest.raises(ModelError, match="no waveform"):
        model.unit_result(tmp_path, 2.5e9)


def test_garbled_unit_output_fails(tmp_path):
    names = "time v(onp) v(onn) i(vonp) i(vonn) i(voffp) i(voffn)"
    write_unit(tmp_path, [names] + [f"{k * 1e-12} 0.5 0.5 0 0 x 0" for k in range(100)])
    with pytest.raises(ModelError, match="not a number"):
        model.unit_result(tmp_path, 2.5e9)


def test_truncated_unit_output_fails(tmp_path):
    names = "time v(onp) v(onn) i(vonp) i(vonn) i(voffp) i(voffn)"
    write_unit(tmp_path, [names] + [f"{k * 1e-12} 0.5 0.5 0 0 0 0" for k in range(100)] + ["1e-10 0.5"])
    with pytest.raises(ModelError, match="truncated"):
        model.unit_result(tmp_path, 2.5e9)


def test_short_unit_output_fails(tmp_path):
    # well-formed, but less than 8 cycles of the drive
    names = "time v(onp) v(onn) i(vonp) i(vonn) i(voffp) i(voffn)"
    write_unit(tmp_path, [names] + [f"{k * 1e-12} 0.5 0.5 0 0 0 0" for k in range(100)])
    with pytest.raises(ModelError, match="cycles"):
        model.unit_result(tmp_path, 2.5e9)


def test_noise_output_without_active_devices_fails(tmp_path):
    path = tmp_path / "noise_diff.txt"
    path.write_text("frequency = 2.5e9\nonoise_spectrum = 1e-11\nonoise_rhalfp = 5e-12\n")
    with pytest.raises(ModelError, match="no noise from"):
        model.active_noise(path)
    path.write_text("frequency = 2.5e9\nonoise_spectrum = 1e-11\n"
                    "onoise_n.xdut.xcore.xm32.nsg13_lv_nmos = 3e-12\n"
                    "onoise_n.xdut.xcore.xm32.nsg13_lv_nmos_idid = 2e-12\n"
                    "onoise_n.xdut.xhead.xsource_fixed.nsg13_lv_pmos = 4e-12\n")
    # the parts of a device (_idid) are not counted again
    assert model.active_noise(path) == (pytest.approx(25e-24, rel=1e-9, abs=0), 2)
    # a varactor is tank capacitance, whose loss the tank's own noise already counts
    varactors = model.varactors("xm0 a g a vss sg13_lv_nmos w=228u l=2u\nxm32 tankp tankn vss vss sg13_lv_nmos w=100u\n")
    assert varactors == {"xm0"}
    path.write_text(path.read_text() + "onoise_n.xdut.xcore.xm0.nsg13_lv_nmos = 1e-11\n")
    assert model.active_noise(path, varactors) == (pytest.approx(25e-24, rel=1e-9, abs=0), 2)
    assert model.active_noise(path)[1] == 3
    with pytest.raises(ModelError):
        model.active_noise(tmp_path / "absent.txt")


def test_mismatch_header():
    header = (".lib /k/cornerMOSlv.lib mos_tt\n.lib /k/cornerMOShv.lib mos_tt\n.lib /k/cornerRES.lib res_typ\n"
              ".lib /k/cornerCAP.lib cap_typ\n.lib /k/cornerHBT.lib hbt_typ\n.option seed=1 reltol=1e-4\n")
    text = model.mismatch_header(header, seed=3)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "cap_typ_mismatch" in text
    assert "hbt_typ_mismatch" not in text and "seed=3" in text
    with pytest.raises(ModelError):
        model.mismatch_header(".option seed=1\n")


# COMMAND LINE

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "tultank.model", *arguments], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("arguments, message", [
    (("--code", "16", "--corner", "tt"), "code 16 is outside 0 to 15"),
    (("--code", "-1", "--corner", "tt"), "code -1 is outside 0 to 15"),
    (("--code", "7", "--csens", "250f", "--corner", "tt"), "outside 0 to 200 fF"),
    (("--code", "7", "--csens=-5f", "--corner", "tt"), "outside 0 to 200 fF"),
    (("--code", "7", "--csens", "lots", "--corner", "tt"), "not a capacitance"),
    (("--code", "7", "--corner", "hot"), "unknown corner 'hot'"),
    (("--code", "7", "--corner", "tt", "--limits", str(CASES / "model_nokit.limits.toml")), "kit 'nokit'"),
])
def test_cli_errors(arguments, message):
    done = run_cli(*arguments)
    assert done.returncode != 0
    assert message in done.stderr


def test_capacitance_parser():
    assert model.capacitance("100f") == pytest.approx(100e-15, abs=0)
    assert model.capacitance("0.2p") == pytest.approx(200e-15, abs=0)
    assert model.capacitance("0") == 0.0


@pytest.mark.parametrize("reader", [
    lambda folder: model.core_result(folder, 2.5e9, Branch(4.0, 60e-15)),
    lambda folder: model.sense_result(folder, 2.5e9, 100e-15),
    lambda folder: model.mismatch_result(folder, 2.5e9),
])
def test_missing_bench_outputs_fail(tmp_path, reader):
    with pytest.raises(ModelError, match="no waveform"):
        reader(tmp_path)


def test_core_step_must_be_positive(tmp_path):
    # code 15 reading below code 0 is a swapped code or a broken bank
    time = np.linspace(0, 6e-9, 6001)
    drive = 0.25 * np.sin(OMEGA * time)
    for name, capacitance in (("c0_low", 1.2e-12), ("c0_high", 1.2e-12), ("c15_low", 1.1e-12)):
        current = capacitance * 2 * 0.25 * OMEGA * np.cos(OMEGA * time)
        rows = ["time v(tankp) v(tankn) i(vtankp) i(vtankn) i(vpairp) i(vpairn)"]
        rows += [f"{t:.6e} {0.5 + v:.9e} {0.5 - v:.9e} {-i:.9e} {i:.9e} {-i / 10:.9e} {i / 10:.9e}"
                 for t, v, i in zip(time, drive, current)]
        (tmp_path / f"core_{name}.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(ModelError, match="not positive"):
        model.core_result(tmp_path, 2.5e9, Branch(4.0, 60e-15))
