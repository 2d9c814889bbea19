"""Tank frequency of tultank from code and sensor capacitance, with its parameters from cell benches."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields, is_dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from tultank import freq as extractor

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
LIMITS = ROOT / "signoff" / "tultank.limits.toml"
CONFIG = ROOT / "signoff" / "tultank.toml"
DRAWN = ("tultank_core", "tultank_sense", "tultank_divider")  # blocks with an extraction from make layout
KIT = "ihp-sg13g2"

# BENCH PARTS
INDUCTANCE = 2e-9
INDUCTOR_RESISTANCE = 2 * 1.5708  # Q 10 at 2.5 GHz
ELECTRODE_BASE = 200e-15
ELECTRODE_RESISTANCE = 10.0
SENSOR_RANGE = (0.0, 200e-15)
SENSOR_NOMINAL = 100e-15

# DESIGN
UNITS = 15
CODES = 16
# The amplitude loop's set point, a differential peak of 0.45 VDD: the set tap sits 0.214 VDD above mid,
# and the detector reads about 5% short of the single-ended peak.
SET_POINT = 0.45
CORE_LEVELS = (0.42, 0.56)  # tank common mode (V) of the core bench, bracketing the pair's operating point
LEVEL_REACH = 0.1  # how far beyond them the balance may lie (V)

# BENCH FREQUENCIES
# Codes 0 to 15 span 2.17 to 2.94 GHz over the corners with 100 fF. Every block is driven at both ends
# of that band and its admittance is interpolated to each code's own frequency.
BENCH_FREQUENCIES = (2.2e9, 2.9e9)
BAND_REACH = 0.4e9  # how far beyond the band the model may extrapolate (0 fF at fast, code 0, is 3.03 GHz)
BENCH_FREQUENCY = 2.5e9  # mismatch sample and the printed unit step
MISMATCH_UNITS = 16
MISMATCH_SEED = 1

# WHOLE-CIRCUIT RUNS
# A 10 mA kick of 90 ps starts the tank at 0.4 to 0.6 V, near the loop's set point, instead of the
# start-up bench's 1 mV, so that the slow corner's code 15 passes the settled check by 22 ns.
# Only the settled frequency is read.
WHOLE_KICK = 10e-3
OFFSET = 1e6
BOLTZMANN = 1.380649e-23

INTEGRATOR = "v(xdut.xamplitude.integ)"

# At most two ngspice processes at once, each on one thread.
WORKERS = 2


class ModelError(Exception):
    """A parameter or a bench result that the model cannot use."""


# EQUATIONS

def lc_frequency(inductance, capacitance):
    return 1.0 / (2 * math.pi * math.sqrt(inductance * capacitance))


def series_quality(resistance, capacitance, omega):
    """Q of a series RC, 1/(w R C)."""
    return 1.0 / (omega * resistance * capacitance)


def series_admittance(resistance, capacitance, omega):
    """Admittance of a series RC, G + jB."""
    return 1.0 / (resistance + 1.0 / (1j * omega * capacitance))


def parallel_capacitance(resistance, capacitance, omega):
    """Parallel capacitance of a series RC: C Q^2 / (1 + Q^2), as for one bank unit."""
    q = series_quality(resistance, capacitance, omega)
    return capacitance * q * q / (1 + q * q)


def series_from_admittance(admittance, omega):
    """Series resistance and capacitance with the same admittance at omega."""
    impedance = 1.0 / admittance
    if impedance.imag >= 0:
        raise ModelError(f"admittance {admittance:.4g} S is not capacitive")
    return impedance.real, -1.0 / (omega * impedance.imag)


def inductor_admittance(omega):
    return 1.0 / (INDUCTOR_RESISTANCE + 1j * omega * INDUCTANCE)


def bits(code):
    if not (isinstance(code, (int, np.integer)) and 0 <= code < CODES):
        raise ModelError(f"code {code!r} is outside 0 to {CODES - 1}")
    return int(code)


def check_sensor(csens):
    if not (math.isfinite(csens) and SENSOR_RANGE[0] <= csens <= SENSOR_RANGE[1] * (1 + 1e-9)):
        raise ModelError(f"sensor {csens * 1e15:.4g} fF is outside 0 to {SENSOR_RANGE[1] * 1e15:.0f} fF")
    return csens


@dataclass
class Branch:
    """A series RC seen across the tank."""
    resistance: float
    capacitance: float

    def admittance(self, omega):
        return series_admittance(self.resistance, self.capacitance, omega)


@dataclass
class Shunt:
    """A capacitance and a conductance in parallel across the tank."""
    capacitance: float
    conductance: float = 0.0

    def admittance(self, omega):
        return self.conductance + 1j * omega * self.capacitance


def shunt_from_admittance(admittance, omega):
    return Shunt(admittance.imag / omega, admittance.real)


@dataclass
class Core:
    """The drawn core's fixed part (its code-0 admittance less 15 off units) at two common-mode levels.

    The pair's current, and with it its capacitance, follows the tank's common mode. The amplitude loop
    moves the head current until the pair's negative conductance cancels the rest of the tank's loss,
    so the level in operation is the one at which the core's conductance balances that loss.
    """
    levels: tuple  # common-mode levels of the core bench (V)
    shunts: tuple  # the core's fixed part at each level
    pair: tuple = (Shunt(0.0), Shunt(0.0))  # the pair's schematic alone at each level

    def balance(self, loss):
        """Common-mode level at which the core's conductance is minus loss."""
        (low, high), (first, second) = self.levels, self.shunts
        slope = (second.conductance - first.conductance) / (high - low)
        if not slope < 0:
            raise ModelError("the core's conductance does not fall as the tank's common mode rises")
        return low + (-loss - first.conductance) / slope

    def at(self, level, shunts=None):
        (low, high), (first, second) = self.levels, shunts or self.shunts
        share = (level - low) / (high - low)
        return Shunt(first.capacitance + share * (second.capacitance - first.capacitance),
                     first.conductance + share * (second.conductance - first.conductance))

    def pair_at(self, level):
        return self.at(level, self.pair)

    def check(self, level):
        low, high = self.levels
        if not low - LEVEL_REACH <= level <= high + LEVEL_REACH:
            raise ModelError(f"the loop would hold the tank's common mode at {level:.3f} V, beyond the core bench's "
                             f"{low:g} and {high:g} V by more than {LEVEL_REACH:g} V")
        return level


def blend(first, second, share):
    """Two like records mixed field by field, first at share 0 and second at share 1."""
    if isinstance(first, dict):
        return {name: blend(first[name], second[name], share) for name in first}
    if isinstance(first, tuple):
        return tuple(blend(one, other, share) for one, other in zip(first, second))
    if is_dataclass(first):
        return type(first)(**{field.name: blend(getattr(first, field.name), getattr(second, field.name), share)
                              for field in fields(first)})
    return first + share * (second - first)


@dataclass
class Blocks:
    """Every block across the tank, read at one bench frequency.

    unit_on and unit_off are one unit cell from its schematic. drawn_on is an on unit of the drawn core,
    fitted so that drawn_on less unit_off is the core's own step per unit. The off units' extra
    capacitance in the drawn core does not depend on the code and lands in the core's fixed part.
    """
    frequency: float
    unit_on: Branch
    unit_off: Branch
    drawn_on: Branch
    sense_resistance: float  # switch and coupling path, without the electrode's own 10 ohm
    coupling: float  # the sensor path's series capacitance
    sense_rest: Shunt  # the rest of the sense block in normal mode
    test_mode: Shunt  # the whole sense block under TEST, electrode out
    core: Core  # the pair, the off bank's parasitics and the core's wiring
    loads: dict  # the amplitude loop's detector, the divider input and the top level's wiring, by name
    centre: dict  # the same blocks and the head at CT, at twice the frequency


@dataclass
class Tank:
    """The tank at one corner: the bench inductor and electrode, and every block from its own bench.

    The oscillator runs where the susceptance across the tank is zero. The amplitude loop holds the swing
    at its set point by moving the head current, and with it the tank's common mode, until the pair's
    negative conductance cancels the rest of the loss. Both the frequency and that level are solved here
    from the block admittances, each taken at the frequency being tried.
    """
    bands: tuple  # Blocks at the lower and the upper bench frequency
    test: bool = False  # TEST mode: the 300 fF reference in, the electrode out

    def search(self):
        """Lowest and highest frequency (rad/s) at which the blocks may be read."""
        low, high = self.bands[0].frequency, self.bands[-1].frequency
        return 2 * math.pi * (low - BAND_REACH), 2 * math.pi * (high + BAND_REACH)

    def blocks(self, omega):
        low, high = self.bands
        if high.frequency == low.frequency:
            return low
        share = (omega / (2 * math.pi) - low.frequency) / (high.frequency - low.frequency)
        return blend(low, high, share)

    def electrode(self, omega, csens, blocks=None):
        check_sensor(csens)
        if self.test:
            return 0j
        blocks = blocks or self.blocks(omega)
        impedance = (blocks.sense_resistance + ELECTRODE_RESISTANCE + 1 / (1j * omega * (ELECTRODE_BASE + csens))
                     + 1 / (1j * omega * blocks.coupling))
        return 1.0 / impedance

    def bank(self, omega, code, blocks=None):
        on = bits(code)
        blocks = blocks or self.blocks(omega)
        return on * blocks.drawn_on.admittance(omega) + (UNITS - on) * blocks.unit_off.admittance(omega)

    def outside(self, omega, code, csens):
        """Every admittance across the tank except the core's fixed part."""
        blocks = self.blocks(omega)
        sense = blocks.test_mode if self.test else blocks.sense_rest
        loads = sum(shunt.admittance(omega) for shunt in blocks.loads.values())
        return (inductor_admittance(omega) + self.bank(omega, code, blocks) + self.electrode(omega, csens, blocks)
                + sense.admittance(omega) + loads)

    def level(self, omega, code, csens=SENSOR_NOMINAL):
        """The tank's common mode in operation, where the core's conductance cancels the rest of the loss."""
        return self.blocks(omega).core.balance(self.outside(omega, code, csens).real)

    def total(self, omega, code, csens):
        core = self.blocks(omega).core
        return self.outside(omega, code, csens) + core.at(self.level(omega, code, csens)).admittance(omega)

    def frequency(self, code, csens=SENSOR_NOMINAL):
        """Frequency at which the tank's susceptance is zero."""
        def susceptance(omega):
            return self.total(omega, code, csens).imag
        low, high = self.search()
        if susceptance(low) * susceptance(high) > 0:
            raise ModelError(f"no resonance at code {code} between {low / 2e9 / math.pi:.2f} and "
                             f"{high / 2e9 / math.pi:.2f} GHz, the band that the blocks were read over")
        omega = brentq(susceptance, low, high, xtol=1e-3, rtol=1e-12)
        self.blocks(omega).core.check(self.level(omega, code, csens))
        return omega / (2 * math.pi)

    def fixed(self, code=0, csens=SENSOR_NOMINAL):
        """Capacitance of every part that does not switch with the code, by name, at the code's own operating point."""
        omega = 2 * math.pi * self.frequency(code, csens)
        blocks = self.blocks(omega)
        level = self.level(omega, code, csens)
        core, pair = blocks.core.at(level), blocks.core.pair_at(level)
        parts = {"pair": pair.capacitance, "core_rest": core.capacitance - pair.capacitance}
        parts.update((name, shunt.capacitance) for name, shunt in blocks.loads.items())
        parts["sense_rest"] = (blocks.test_mode if self.test else blocks.sense_rest).capacitance
        return parts

    def unit_step(self, omega=2 * math.pi * BENCH_FREQUENCY, drawn=True):
        blocks = self.blocks(omega)
        on = blocks.drawn_on if drawn else blocks.unit_on
        return (on.admittance(omega) - blocks.unit_off.admittance(omega)).imag / omega

    def quality(self, code, csens=SENSOR_NOMINAL):
        """Loaded Q of the tank without the pair at its own frequency, with its differential parallel resistance."""
        omega = 2 * math.pi * self.frequency(code, csens)
        core = self.blocks(omega).core
        level = self.level(omega, code, csens)
        passive = (self.outside(omega, code, csens) + core.at(level).admittance(omega)
                   - core.pair_at(level).admittance(omega))
        conductance = passive.real
        return (passive - inductor_admittance(omega)).imag / conductance, 1.0 / conductance, omega


def trapezoidal_frequency(read, steps):
    """The frequency that a run read as `read` over the given time steps would have at a vanishing step."""
    try:
        return extractor.trapezoidal_frequency(read, steps)
    except extractor.WaveformError as error:
        raise ModelError(str(error)) from None


def leeson(quality, resistance, amplitude, frequency, noise_current, offset=OFFSET):
    """Single-sideband phase noise in dBc/Hz from the tank's total noise current density (A^2/Hz)."""
    spread = resistance * frequency / (2 * quality * offset)
    return 10 * math.log10(noise_current * spread * spread / (amplitude * amplitude))


# WAVEFORMS

def fundamental(time, value, frequency, cycles=8):
    """Complex amplitude at frequency over the last whole cycles, with the window resampled evenly."""
    period = 1.0 / frequency
    stop = time[-1]
    start = stop - cycles * period
    if start < time[0]:
        raise ModelError(f"{(stop - time[0]) / period:.3g} cycles saved, fewer than {cycles}")
    grid = start + np.arange(cycles * 200) * period / 200
    samples = np.interp(grid, time, value)
    return 2 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def read(path, needed):
    try:
        return extractor.read(path, needed)
    except extractor.WaveformError as error:
        raise ModelError(str(error)) from None


def differential_admittance(columns, plus, minus, drive_plus, drive_minus, frequency):
    """(Ip - In) / 2 over Vp - Vn at the fundamental, with the currents into the block."""
    time = columns["time"]
    voltage = fundamental(time, columns[plus] - columns[minus], frequency)
    # ngspice reports a source's current from its positive node through the source
    current = -fundamental(time, columns[drive_plus] - columns[drive_minus], frequency) / 2
    if abs(voltage) < 1e-3:
        raise ModelError("no drive across the tank nodes")
    return current / voltage


def unit_result(folder, frequency):
    columns = read(Path(folder) / "unit.txt", ("v(onp)", "v(onn)", "i(vonp)", "i(vonn)", "i(voffp)", "i(voffn)"))
    omega = 2 * math.pi * frequency
    on = differential_admittance(columns, "v(onp)", "v(onn)", "i(vonp)", "i(vonn)", frequency)
    columns["v(offp)"], columns["v(offn)"] = columns["v(onp)"], columns["v(onn)"]
    off = differential_admittance(columns, "v(offp)", "v(offn)", "i(voffp)", "i(voffn)", frequency)
    unit_on, unit_off = (Branch(*series_from_admittance(value, omega)) for value in (on, off))
    if unit_on.capacitance <= unit_off.capacitance:
        raise ModelError(f"the on unit ({unit_on.capacitance * 1e15:.4g} fF) is not above the off unit "
                         f"({unit_off.capacitance * 1e15:.4g} fF)")
    return unit_on, unit_off


def core_result(folder, frequency, unit_off, levels=CORE_LEVELS):
    """An on unit of the drawn core, and the core's fixed part and the pair's at both levels.

    The on unit comes from the core's admittance at codes 0 and 15 and the off unit's, and the fixed
    part is the code-0 admittance less 15 off units.
    """
    omega = 2 * math.pi * frequency
    needed = ("v(tankp)", "v(tankn)", "i(vtankp)", "i(vtankn)", "i(vpairp)", "i(vpairn)")
    core, pair = {}, {}
    for name in ("c0_low", "c0_high", "c15_low"):
        columns = read(Path(folder) / f"core_{name}.txt", needed)
        core[name] = differential_admittance(columns, "v(tankp)", "v(tankn)", "i(vtankp)", "i(vtankn)", frequency)
        pair[name] = differential_admittance(columns, "v(tankp)", "v(tankn)", "i(vpairp)", "i(vpairn)", frequency)
    step = (core["c15_low"] - core["c0_low"]) / UNITS
    if step.imag <= 0:
        raise ModelError(f"the drawn core's step {step.imag / omega * 1e15:.4g} fF a unit is not positive")
    drawn_on = Branch(*series_from_admittance(unit_off.admittance(omega) + step, omega))
    fixed = tuple(shunt_from_admittance(core[name] - UNITS * unit_off.admittance(omega), omega)
                  for name in ("c0_low", "c0_high"))
    alone = tuple(shunt_from_admittance(pair[name], omega) for name in ("c0_low", "c0_high"))
    return drawn_on, Core(tuple(levels), fixed, alone)


def mismatch_result(folder, frequency, units=MISMATCH_UNITS):
    """Parallel-capacitance step of each unit of the sample, on less off, at frequency."""
    omega = 2 * math.pi * frequency
    steps = np.zeros(units)
    for state, sign in (("s1", 1), ("s0", -1)):
        needed = ["v(drivep)", "v(driven)"] + [f"i(v{side}{index})" for index in range(1, units + 1) for side in "pn"]
        columns = read(Path(folder) / f"mismatch_{state}.txt", needed)
        for index in range(units):
            admittance = differential_admittance(columns, "v(drivep)", "v(driven)", f"i(vp{index + 1})",
                                                 f"i(vn{index + 1})", frequency)
            steps[index] += sign * admittance.imag / omega
    if np.any(steps <= 0):
        raise ModelError("a unit of the mismatch sample does not step up when on")
    return steps


def sense_result(folder, frequency, csens):
    """Series resistance and coupling of the sensor path, and the rest of the sense block, in both modes."""
    omega = 2 * math.pi * frequency
    needed = ("v(tankp)", "v(tankn)", "i(vtankp)", "i(vtankn)", "i(vprobe)")
    normal = read(Path(folder) / "sense_normal.txt", needed)
    test = read(Path(folder) / "sense_test.txt", needed)
    time = normal["time"]
    voltage = fundamental(time, normal["v(tankp)"] - normal["v(tankn)"], frequency)
    branch = fundamental(time, normal["i(vprobe)"], frequency) / voltage
    resistance, capacitance = series_from_admittance(branch, omega)
    electrode = ELECTRODE_BASE + csens
    if capacitance >= electrode:
        raise ModelError(f"the sensor path's series capacitance {capacitance * 1e15:.4g} fF is not below the electrode's")
    coupling = 1 / (1 / capacitance - 1 / electrode)
    path = resistance - ELECTRODE_RESISTANCE
    if path <= 0:
        raise ModelError(f"the sensor path's resistance {path:.4g} ohm is below the electrode's own")
    whole = {name: differential_admittance(columns, "v(tankp)", "v(tankn)", "i(vtankp)", "i(vtankn)", frequency)
             for name, columns in (("normal", normal), ("test", test))}
    return path, coupling, shunt_from_admittance(whole["normal"] - branch, omega), shunt_from_admittance(whole["test"], omega)


def probe_admittance(columns, probe, frequency):
    """Admittance that a block presents across the tank, from the probes in its two tank pins."""
    time = columns["time"]
    voltage = fundamental(time, columns["v(tankp)"] - columns["v(tankn)"], frequency)
    if abs(voltage) < 1e-3:
        raise ModelError("no drive across the tank nodes")
    # a probe's current flows from the tank node into the block
    current = fundamental(time, columns[f"i(vprobe_{probe}_p)"] - columns[f"i(vprobe_{probe}_n)"], frequency) / 2
    return current / voltage


# The blocks of the top level that load the tank and CT, once the core and the sense block are taken out.
# Every element that is not a block instance (wire load estimates) counts as wiring.
TANK_LOADS = ("amplitude", "divider", "wiring")
CENTRE_LOADS = ("amplitude", "head", "wiring")
BENCHED_ELSEWHERE = ("tultank_core", "tultank_sense")


def loads_text(cells):
    """The top level without the core and the sense block, with a probe in each block's tank and CT pins."""
    found = subcircuits(cells).get("tultank")
    if found is None:
        raise ModelError("the cells define no top level tultank")
    lines = found.splitlines()
    ports = lines[0].split()[2:]
    for needed in ("tankp", "tankn", "ct", "vdd", "vss"):
        if needed not in ports:
            raise ModelError(f"the top level has no port {needed}")
    body, removed, pins = [], [], set()
    for line in lines[1:-1]:
        element = line.split(";")[0].split("$")[0].strip()
        if not element or element.startswith("*"):
            continue
        if element.startswith("+") or element.startswith("."):
            raise ModelError(f"the loads bench cannot take this top-level line apart: {element[:60]}")
        words = element.split()
        name = words[0].lower()
        if name.startswith("x") and words[-1].lower() in BENCHED_ELSEWHERE:
            removed.append(words[-1].lower())
            continue
        group = name[1:] if name.startswith("x") else "wiring"
        for index, word in enumerate(words[1:], start=1):
            node = word.lower()
            if node in ("tankp", "tankn", "ct"):
                allowed = CENTRE_LOADS if node == "ct" else TANK_LOADS
                if group not in allowed:
                    raise ModelError(f"{words[0]} loads {node}, and the loads bench has no probe for it")
                words[index] = f"{node}_{group}"
                pins.add(f"{node}_{group}")
        body.append(" ".join(words))
    if sorted(removed) != sorted(BENCHED_ELSEWHERE):
        raise ModelError(f"the top level holds {', '.join(removed) or 'none'} of {', '.join(BENCHED_ELSEWHERE)} once each")
    probes = [(f"{node}_{group}", node, f"vprobe_{group}_{'ct' if node == 'ct' else node[-1]}")
              for group in TANK_LOADS for node in ("tankp", "tankn")]
    probes += [(f"ct_{group}", "ct", f"vprobe_{group}_ct") for group in CENTRE_LOADS]
    outer = {"vss": "0", "tankp": "0", "tankn": "0", "ct": "0"}
    connections = [outer.get(port, port if port in ("vdd", "iref", "en", "divout") else "0") for port in ports]
    text = [f".include {os.environ['PDK_ROOT']}/{KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice", "",
            f".subckt tultank_loads {' '.join(ports)} {' '.join(pin for pin, _, _ in probes)}"]
    text += body + [".ends tultank_loads", "",
                    f"xloads {' '.join(connections)} {' '.join(pin for pin, _, _ in probes)} tultank_loads"]
    text += [f"{source} {node} {pin} 0" for pin, node, source in probes]
    return "\n".join(text) + "\n"


def loads_result(folder, frequency):
    """Each block's shunt across the tank at frequency, and at CT at twice it."""
    needed = ["v(tankp)", "v(tankn)", "v(ct)"] + [f"i(vprobe_{group}_{pin})" for group in TANK_LOADS for pin in "pn"]
    needed += [f"i(vprobe_{group}_ct)" for group in CENTRE_LOADS]
    columns = read(Path(folder) / "loads.txt", needed)
    omega = 2 * math.pi * frequency
    tank = {group: shunt_from_admittance(probe_admittance(columns, group, frequency), omega) for group in TANK_LOADS}
    time = columns["time"]
    ripple = fundamental(time, columns["v(ct)"], 2 * frequency, cycles=16)
    if abs(ripple) < 1e-3:
        raise ModelError("no ripple on CT")
    centre = {group: shunt_from_admittance(fundamental(time, columns[f"i(vprobe_{group}_ct)"], 2 * frequency, cycles=16)
                                           / ripple, 2 * omega) for group in CENTRE_LOADS}
    return tank, centre


def blocks_result(frequency, core, loads, unit, sense):
    """Every block across the tank at one bench frequency, from the folders of its benches."""
    unit_on, unit_off = unit_result(unit, frequency)
    drawn_on, fixed = core_result(core, frequency, unit_off)
    path, coupling, rest, test = sense_result(sense, frequency, SENSOR_NOMINAL)
    across, centre = loads_result(loads, frequency)
    return Blocks(frequency, unit_on, unit_off, drawn_on, path, coupling, rest, test, fixed, across, centre)


# NOISE

# A MOS device's own noise vector, onoise_n.xdut.BLOCK. ... .nsg13_lv_nmos, without its parts (_idid, _igig, ...)
ACTIVE = re.compile(r"onoise_n\.xdut\.(xcore|xhead|xamplitude)\.\S*\.nsg13_lv_[np]mos")


def noise_table(path):
    """Vectors of an ngspice `print all` of a noise analysis, by name."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no noise output")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise ModelError(f"{path}: not a number: {line.strip()[:60]}") from None
    if "onoise_spectrum" not in values:
        raise ModelError(f"{path}: no onoise_spectrum")
    return values


def varactors(cells):
    """Instance names of the MOS devices with drain tied to source, which are tank capacitance and not active."""
    names = set()
    for line in cells.lower().splitlines():
        words = line.split()
        if len(words) >= 6 and words[0].startswith("x") and words[5].startswith("sg13_lv") and words[1] == words[3]:
            names.add(words[0])
    return names


def active_noise(path, exclude=()):
    """Sum of the active devices' output noise power density, and the number of devices counted."""
    values = noise_table(path)
    active = [value for name, value in values.items()
              if ACTIVE.fullmatch(name) and name.rsplit(".", 2)[-2] not in exclude]
    if not active:
        raise ModelError(f"{path}: no noise from the pair, head or amplitude loop")
    return float(np.sum(np.square(active))), len(active)


def resistor_check(path, operating, node, current, temperature):
    """Ratio of a poly resistor's output noise to 4kTR, with R from its operating point."""
    resistance = operating[node] / current
    density = noise_table(path)["onoise_spectrum"] ** 2
    return density / (4 * BOLTZMANN * (temperature + 273.15) * resistance)


def operating_point(path):
    values = {}
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no operating point")
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if match:
            values[match[1]] = float(match[2])
    for name in ("v(rhighcheck)", "v(rppdcheck)", "i(vct)"):
        if name not in values:
            raise ModelError(f"{path}: no {name}")
    return values


# DECKS AND RUNS

SUBCKT = re.compile(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*")


def subcircuits(text):
    return {match[1].lower(): match[0] for match in SUBCKT.finditer(text)}


def cells_text(netlist):
    """The given netlist, then every block of spice/ that it does not define."""
    defined = subcircuits(netlist)
    lines = [netlist.rstrip(), "", "* BLOCKS FROM spice/"]
    for path in sorted((ROOT / "spice").glob("*.sp")):
        for name, text in subcircuits(path.read_text()).items():
            if name not in defined:
                lines += [text, ""]
                defined[name] = text
    return "\n".join(lines) + "\n"


def parts_text():
    text = (ROOT / "benches" / "parts.inc").read_text()
    if ".include spice/tultank.sp" not in text:
        raise ModelError("benches/parts.inc no longer includes spice/tultank.sp")
    text = text.replace(".include spice/tultank.sp", ".include cells.inc")
    return text.replace("$PDK_ROOT", os.environ["PDK_ROOT"])


def mismatch_header(header, seed=MISMATCH_SEED):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    def section(match):
        name = match[2]
        return match[0] if name.endswith("_mismatch") else f"{match[1]}{name}_mismatch"
    text, count = re.subn(r"(?m)^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP)\.lib\s+)(\S+)", section, header)
    if count != 4:
        raise ModelError(f"the header names {count} of the 4 model sections that have mismatch")
    text, count = re.subn(r"seed=\d+", f"seed={seed}", text)
    if count != 1:
        raise ModelError("the header sets no seed")
    return text


def spiceinit():
    folder = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi '{path}'" for path in sorted(folder.glob("*.osdi"))]
    return "\n".join(lines) + "\n"


ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|Unable to open|^Undefined parameter|Too (few|many) parameters",
                   re.M)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_value(text):
    """A SPICE number such as 8p, 26n or 1.5e-9."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


@dataclass
class Transient:
    """The one tran statement of a deck."""
    step: float  # the largest time step
    stop: float
    start: float  # where saving begins

    @classmethod
    def of(cls, deck):
        path = DECKS / f"{deck}.sp"
        found = re.findall(r"(?im)^\s*tran\s+(.*)$", path.read_text())
        if len(found) != 1:
            raise ModelError(f"{path.name} has {len(found)} tran statements, and the model reads exactly one")
        values = [spice_value(word) for word in found[0].split()[:4]]
        if len(values) < 2:
            raise ModelError(f"{path.name}: tran {found[0].strip()} gives no stop time")
        step, stop = values[0], values[1]
        start = values[2] if len(values) > 2 else 0.0
        # without a maximum step ngspice takes the smaller of tstep and a 50th of the span
        largest = values[3] if len(values) > 3 else min(step, (stop - start) / 50)
        return cls(largest, stop, start)

    def describe(self):
        return f"one {self.stop * 1e9:.3g} ns run, trapezoidal at {self.step * 1e12:.3g} ps"


@dataclass
class Measured:
    """The settled figures of one whole-circuit run, read over its last 20 tank periods."""
    frequency: float  # as the run reads it
    corrected: float  # at a vanishing time step
    step: float  # the run's median time step over that window
    stop: float
    amplitude: float
    integrator: float  # the loop's integrator, mean over the last 10 ns
    common_mode: float  # the tank's mean common mode

    @classmethod
    def read(cls, folder, cycles=20):
        try:
            run = extractor.Run(folder, "whole", (extractor.TANKP, extractor.TANKN, INTEGRATOR))
            frequency, amplitude = run.raw_frequency(cycles), run.amplitude(cycles)
        except extractor.WaveformError as error:
            raise ModelError(f"{folder}: {error}") from None
        window = run.time >= run.time[-1] - cycles / frequency
        steps = np.diff(run.time[window])
        late = run.time >= run.time[-1] - 10e-9
        common = (run.columns[extractor.TANKP][window] + run.columns[extractor.TANKN][window]) / 2
        return cls(frequency, trapezoidal_frequency(frequency, steps), float(np.median(steps)), float(run.time[-1]),
                   amplitude, float(np.mean(run.columns[INTEGRATOR][late])), float(np.mean(common)))

    def check(self, deck):
        """The run must have reached the deck's stop time within the deck's largest step."""
        if abs(self.stop - deck.stop) > deck.step or self.step > deck.step * (1 + 1e-6):
            raise ModelError(f"a whole-circuit run stopped at {self.stop * 1e9:.4g} ns with a {self.step * 1e12:.3g} ps "
                             f"step, and its deck asks for {deck.describe()}")
        return self


class Runner:
    """Cell benches and whole-circuit runs of one corner, each in its own folder."""

    def __init__(self, folder, header, netlist, vdd, temperature):
        self.folder = Path(folder)
        self.header = header
        self.cells = cells_text(netlist)
        self.parts = parts_text()
        self.vdd = vdd
        self.temperature = temperature
        self.amplitude = SET_POINT * vdd
        self.folder.mkdir(parents=True, exist_ok=True)

    def run(self, deck, name, parameters, header=None, whole=False, files=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.glob("*.txt"):
            old.unlink()
        (folder / "models.inc").write_text(header or self.header)
        (folder / "cells.inc").write_text(self.cells)
        if whole:
            (folder / "parts.inc").write_text(self.parts)
        (folder / "run.inc").write_text("".join(f".param {key}={value}\n" for key, value in parameters.items()))
        for file, text in (files or {}).items():
            (folder / file).write_text(text)
        (folder / ".spiceinit").write_text(spiceinit())
        (folder / f"{deck}.sp").write_text((DECKS / f"{deck}.sp").read_text())
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK=KIT)
        with open(folder / f"{deck}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, env=environment, stdout=log,
                                  stderr=subprocess.STDOUT)
        text = (folder / f"{deck}.log").read_text(errors="replace")
        found = [line.strip() for line in text.splitlines() if ERROR.search(line)]
        if done.returncode != 0 or found:
            raise ModelError(f"ngspice failed in {folder}: {found[:2] or ['exit code ' + str(done.returncode)]}")
        return folder

    # CELL BENCHES
    def cell_benches(self):
        """The tank from its blocks' benches at both bench frequencies, and the mismatch sample's unit steps."""
        levels = {"low": CORE_LEVELS[0], "high": CORE_LEVELS[1]}
        loads = loads_text(self.cells)
        jobs = {}
        with ThreadPoolExecutor(WORKERS) as pool:
            for frequency in BENCH_FREQUENCIES:
                drive = {"freq": frequency, "amp": self.amplitude}
                tag = f"{frequency / 1e9:.2f}ghz"
                jobs[frequency] = (
                    pool.submit(self.run, "core", f"core_{tag}", dict(drive, **levels)),
                    pool.submit(self.run, "loads", f"loads_{tag}", dict(drive, cm=sum(CORE_LEVELS) / 2),
                                files={"loads.inc": loads}),
                    pool.submit(self.run, "unit", f"unit_{tag}", drive),
                    pool.submit(self.run, "sense", f"sense_{tag}", dict(drive, csens=SENSOR_NOMINAL)))
            mismatch = pool.submit(self.run, "mismatch", "mismatch", {"freq": BENCH_FREQUENCY, "amp": self.amplitude},
                                   mismatch_header(self.header))
            folders = {frequency: [job.result() for job in found] for frequency, found in jobs.items()}
            steps = mismatch_result(mismatch.result(), BENCH_FREQUENCY)
        return Tank(tuple(blocks_result(frequency, *folders[frequency]) for frequency in BENCH_FREQUENCIES)), steps

    # WHOLE CIRCUIT
    def whole(self, runs):
        """Each (code, csens) from its own run of the whole circuit."""
        deck = Transient.of("whole")

        def one(case):
            code, csens = case
            folder = self.run("whole", f"whole_c{code}_{csens * 1e15:.0f}f",
                              {"code": code, "csens": csens, "kick": WHOLE_KICK}, whole=True)
            return Measured.read(folder).check(deck)
        if "method=trap" not in self.parts.rsplit(".options", 1)[-1]:
            raise ModelError("the whole-circuit runs no longer take the trapezoidal rule that their step correction assumes")
        with ThreadPoolExecutor(WORKERS) as pool:
            return list(pool.map(one, runs))

    def noise(self, tank, measured, code=7, csens=SENSOR_NOMINAL):
        """Leeson estimate at OFFSET from a whole run's amplitude and integrator level, with what it rests on."""
        frequency = tank.frequency(code, csens)
        amplitude = measured.amplitude
        folder = self.run("noise", "noise",
                          {"code": code, "csens": csens, "freq": frequency, "integ": measured.integrator}, whole=True)
        operating = operating_point(folder / "noise_op.txt")
        kelvin = self.temperature + 273.15
        checks = {"rhigh": resistor_check(folder / "noise_rhigh.txt", operating, "v(rhighcheck)", 1e-6, self.temperature),
                  "rppd": resistor_check(folder / "noise_rppd.txt", operating, "v(rppdcheck)", 10e-6, self.temperature)}
        for name, ratio in checks.items():
            if not 0.8 < ratio < 1.25:
                raise ModelError(f"{name} makes {ratio:.3g} times 4kTR of noise in .noise")
        passive = varactors(self.cells)
        differential, count = active_noise(folder / "noise_diff.txt", passive)
        centre, _ = active_noise(folder / "noise_centre.txt", passive)
        quality, resistance, omega = tank.quality(code, csens)
        tank_noise = 4 * BOLTZMANN * kelvin / resistance
        # The head's noise near 2 f0 reaches the tank through the switching pair's fundamental, 2/pi of a
        # square wave of half the current each side, and only the part at 2 f0 gives phase noise.
        total = tank_noise + differential + centre / math.pi ** 2
        return {"pn_1m_dbc": leeson(quality, resistance, amplitude, frequency, total), "amplitude_mv": amplitude * 1e3,
                "noise_factor": total / tank_noise, "q_tank": quality, "r_tank_ohm": resistance,
                "noise_devices": count, "rhigh_noise_ratio": checks["rhigh"], "rppd_noise_ratio": checks["rppd"],
                "head_ma": -operating["i(vct)"] * 1e3}


def show(name, value):
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


# CORNERS

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    hbt: str
    params: dict


def corners(limits=LIMITS):
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{limits}: {error}") from None
    if table.get("kit") != KIT:
        raise ModelError(f"{limits}: kit {table.get('kit')!r}; the model's benches need {KIT}")
    found = {}
    for entry in table.get("corner", []):
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                      entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"),
                                      dict(entry.get("params", {})))
    if not found:
        raise ModelError(f"{limits}: no corners")
    return found


def header(corner):
    """Models, temperature and parameters of a corner, as signoff writes them."""
    folder = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / "models"
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": f"res_{corner.res}",
                "CAP": f"cap_{corner.cap}", "HBT": f"hbt_{corner.hbt}",
                "DIO": f"dio_{corner.process if corner.process in ('ss', 'ff') else 'tt'}"}
    options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")
    lines = [f"* {corner.name}"] + [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".include {folder}/sg13g2_bondpad.lib", f".option seed=1 {options}", f".temp {corner.temp}",
              f".param vdd={corner.vdd}"] + [f".param {key}={value}" for key, value in corner.params.items()]
    return "\n".join(lines) + "\n"


def local_netlist():
    """The extractions of the drawn blocks where they have been built; the other blocks come from their schematics."""
    paths = [ROOT / "build" / "layout" / f"{cell}.spice" for cell in DRAWN]
    built = [path for path in paths if path.is_file()]
    if not built:
        return "", "schematics (run make layout for the extracted blocks)"
    which = ", ".join(str(path.relative_to(ROOT)) for path in built)
    if len(built) < len(paths):
        which += ", with the other drawn blocks from their schematics (run make layout)"
    return "\n".join(path.read_text() for path in built), f"extractions {which}"


def capacitance(text):
    """A capacitance such as 100f, 1.5e-13 or 0 in farads."""
    match = re.fullmatch(r"\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)\s*(f|p|ff|pf)?\s*", str(text), re.I)
    if not match:
        raise ModelError(f"sensor {text!r} is not a capacitance such as 100f")
    scale = {None: 1.0, "f": 1e-15, "ff": 1e-15, "p": 1e-12, "pf": 1e-12}[match[2] and match[2].lower()]
    return float(match[1]) * scale


# MODES

def spread(tank, steps, code, csens):
    """Standard deviation of the frequency from unit mismatch, with on units drawn independently."""
    frequency = tank.frequency(code, csens)
    omega = 2 * math.pi * frequency
    on = bits(code)
    sigma = float(np.std(steps, ddof=1)) * math.sqrt(on)
    total = (tank.total(omega, code, csens) - inductor_admittance(omega)).imag / omega
    return frequency * sigma / (2 * total)


def signoff_bench():
    """The command bench: cell benches, codes 0 to 15 on the transistors, agreement and phase noise."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    runner = Runner(folder, Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                    Path(os.environ["SIGNOFF_NETLIST"]).read_text(), float(os.environ["SIGNOFF_VDD"]),
                    float(os.environ["SIGNOFF_TEMP"]))
    tank, steps = runner.cell_benches()
    measured = runner.whole([(code, SENSOR_NOMINAL) for code in range(CODES)])

    # AGREEMENT
    errors, uncorrected = [], []
    for code, run in enumerate(measured):
        model = tank.frequency(code, SENSOR_NOMINAL)
        errors.append((model - run.corrected) / run.corrected)
        uncorrected.append((model - run.frequency) / run.frequency)
        show(f"f_c{code}_ghz", run.frequency / 1e9)
        show(f"f_corrected_c{code}_ghz", run.corrected / 1e9)
        show(f"model_c{code}_ghz", model / 1e9)
        show(f"err_c{code}_pct", 100 * errors[-1])
    deck = Transient.of("whole")
    show("whole_step_ps", deck.step * 1e12)
    show("whole_stop_ns", deck.stop * 1e9)
    show("step_correction_c0_pct", 100 * (measured[0].corrected / measured[0].frequency - 1))
    show("step_correction_c15_pct", 100 * (measured[-1].corrected / measured[-1].frequency - 1))

    # OPERATING POINT
    show("bench_amplitude_mv", runner.amplitude * 1e3)
    for code in (0, 15):
        omega = 2 * math.pi * tank.frequency(code)
        show(f"level_c{code}_v", tank.level(omega, code))
        show(f"common_mode_c{code}_v", measured[code].common_mode)
        show(f"amplitude_c{code}_mv", measured[code].amplitude * 1e3)

    # PARAMETERS
    middle = tank.blocks(2 * math.pi * BENCH_FREQUENCY)
    show("unit_on_ff", middle.unit_on.capacitance * 1e15)
    show("unit_off_ff", middle.unit_off.capacitance * 1e15)
    show("unit_step_ff", tank.unit_step() * 1e15)
    show("unit_step_schematic_ff", tank.unit_step(drawn=False) * 1e15)
    show("unit_sigma_ff", float(np.std(steps, ddof=1)) * 1e15)
    show("sense_r_ohm", middle.sense_resistance)
    show("sense_coupling_pf", middle.coupling * 1e12)
    for code in (0, 15):
        parts = tank.fixed(code)
        for name, value in parts.items():
            show(f"fixed_{name}_c{code}_ff", value * 1e15)
        show(f"fixed_c{code}_ff", sum(parts.values()) * 1e15)
    for name, shunt in middle.centre.items():
        show(f"ct_{name}_ff", shunt.capacitance * 1e15)
    show("model_shift_mhz", (tank.frequency(7, 100e-15) - tank.frequency(7, 200e-15)) / 1e6)

    worst = int(np.argmax(np.abs(errors)))
    show("err_code", worst)
    show("err_signed_pct", 100 * errors[worst])
    show("err_uncorrected_pct", 100 * max(np.abs(uncorrected)))
    show("err_pct", 100 * abs(errors[worst]))
    noise = runner.noise(tank, measured[7])
    for name, value in noise.items():
        show(name, value)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    show("cpu_s", usage.ru_utime + usage.ru_stime)


def point(args):
    """One code and sensor at one corner: model, agreement there, mismatch spread and phase noise."""
    code = bits(args.code)
    csens = check_sensor(capacitance(args.csens))
    table = corners(args.limits)
    if args.corner not in table:
        raise ModelError(f"unknown corner {args.corner!r}; {Path(args.limits).name} has {', '.join(table)}")
    corner = table[args.corner]
    netlist, which = local_netlist()
    folder = ROOT / "build" / "model" / f"{corner.name}_c{code}_{csens * 1e15:.0f}f"
    runner = Runner(folder, header(corner), netlist, corner.vdd, corner.temp)
    tank, steps = runner.cell_benches()
    cases = list(dict.fromkeys([(code, csens), (7, SENSOR_NOMINAL)]))
    measured = dict(zip(cases, runner.whole(cases)))
    model = tank.frequency(code, csens)
    run = measured[code, csens]
    sigma = spread(tank, steps, code, csens)
    noise = runner.noise(tank, measured[7, SENSOR_NOMINAL])
    fixed = sum(tank.fixed(code, csens).values())
    print(f"corner {corner.name} ({corner.process}, {corner.vdd} V, {corner.temp:g} C), code {code}, sensor {csens * 1e15:g} fF")
    print(f"netlist: {which}")
    print(f"model frequency = {model / 1e9:.5f} GHz (from the block benches at this corner, {fixed * 1e15:.1f} fF fixed)")
    print(f"transistors     = {run.corrected / 1e9:.5f} GHz ({Transient.of('whole').describe()}, this code and sensor, read as "
          f"{run.frequency / 1e9:.5f} GHz and corrected by +{100 * (run.corrected / run.frequency - 1):.3f}% for the step)")
    print(f"model error     = {100 * (model - run.corrected) / run.corrected:+.3f}% against that run "
          f"({100 * (model - run.frequency) / run.frequency:+.3f}% against its uncorrected reading)")
    print(f"unit mismatch   = {sigma / 1e6:.3f} MHz one sigma ({100 * sigma / model:.3f}%), from {MISMATCH_UNITS} units "
          f"of seed {MISMATCH_SEED} ({np.std(steps, ddof=1) * 1e15:.3f} fF a unit step) with the on units independent")
    print(f"phase noise     = {noise['pn_1m_dbc']:.1f} dBc/Hz at 1 MHz, code 7 (estimate: Leeson with the active devices' "
          f"noise from .noise at their DC operating point, tank Q {noise['q_tank']:.1f}, amplitude "
          f"{noise['amplitude_mv']:.0f} mV from the code-7 run)")


def from_blocks(corner, netlist, name):
    """The tank and the mismatch sample of a corner, from its cell benches alone."""
    runner = Runner(ROOT / "build" / "model" / name, header(corner), netlist, corner.vdd, corner.temp)
    return runner.cell_benches()


def test_table(args):
    """TEST-mode frequencies at SCODE 0 to 15 for the sequencer's testbench, tt, slow and fast."""
    table = corners(args.limits)
    netlist, which = local_netlist()
    result = {"generated_by": "python -m tultank.model --test-table", "tank_hz": {}, "unit_step_ff": {}}
    for name in ("tt", "slow", "fast"):
        tank, _ = from_blocks(table[name], netlist, f"test_table_{name}")
        tank.test = True
        result["tank_hz"][name] = [round(tank.frequency(scode), 1) for scode in range(CODES)]
        result["unit_step_ff"][name] = round(tank.unit_step() * 1e15, 4)
    Path(args.test_table).write_text(json.dumps(result, indent=2) + "\n")
    print(f"{args.test_table}: written from the {which}")


RECORD_SENSORS = [0.0, 50e-15, 100e-15, 150e-15, 200e-15]


def list_table(title, header, rows):
    """A reStructuredText list-table."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def records(args):
    """Step DNL over the sensor range, frequency against code and sensor, and shift per 100 fF, every corner."""
    table = corners(args.limits)
    netlist, which = local_netlist()
    tanks = {name: from_blocks(table[name], netlist, f"records_{name}") for name in ("tt", "slow", "fast")}
    sensors = [f"{sensor * 1e15:.0f} fF" for sensor in RECORD_SENSORS]
    print(f"Made by ``python -m tultank.model --records`` on the {which}.\n")

    rows = []
    for name, (tank, steps) in tanks.items():
        worst = [extractor.worst(extractor.capacitance_steps([tank.frequency(code, sensor) for code in range(CODES)]))
                 for sensor in RECORD_SENSORS]
        sigma = math.sqrt(UNITS) * float(np.std(steps, ddof=1)) / tank.unit_step()
        rows.append([name] + [f"{value:+.4f}" for value in worst] + [f"{sigma:.4f}"])
    print(list_table("Worst step DNL (LSB) against the sensor, and the 7-to-8 step's one-sigma spread from unit mismatch",
                     ["Corner"] + sensors + ["Sigma, 7 to 8"], rows))

    for name, (tank, _) in tanks.items():
        rows = [[str(code)] + [f"{tank.frequency(code, sensor) / 1e9:.4f}" for sensor in RECORD_SENSORS]
                for code in range(CODES)]
        print(list_table(f"Frequency (GHz) against code and sensor, {name}", ["Code"] + sensors, rows))

    rows = [[str(code)] + [f"{(tank.frequency(code, 100e-15) - tank.frequency(code, 200e-15)) / 1e6:.1f}"
                           for tank, _ in tanks.values()] for code in range(CODES)]
    print(list_table("Shift (MHz) from 100 fF to 200 fF of sensor", ["Code"] + list(tanks), rows))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tultank.model", description=__doc__.splitlines()[0])
    parser.add_argument("--code", type=int)
    parser.add_argument("--csens", default="100f")
    parser.add_argument("--corner")
    parser.add_argument("--limits", default=str(LIMITS), help="the corners' file")
    parser.add_argument("--test-table", metavar="JSON")
    parser.add_argument("--records", action="store_true", help="print the records that CI does not run")
    parser.add_argument("--signoff", action="store_true", help="run as the command bench inside signoff")
    args = parser.parse_args(argv)
    try:
        if args.signoff:
            signoff_bench()
        elif args.test_table:
            test_table(args)
        elif args.records:
            records(args)
        else:
            if args.code is None or args.corner is None:
                parser.error("give --code and --corner (and --csens)")
            point(args)
    except ModelError as error:
        print(f"tultank.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
