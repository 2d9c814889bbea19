"""Tank frequency of tultank from code and sensor capacitance, with its parameters from cell benches."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from tultank import freq as extractor

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
LIMITS = ROOT / "signoff" / "tultank.limits.toml"
CONFIG = ROOT / "signoff" / "tultank.toml"
EXTRACTED = ROOT / "build" / "layout" / "tultank_core.spice"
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
SET_POINT = 0.45  # the amplitude loop's differential peak over VDD
BENCH_FREQUENCY = 2.5e9
MISMATCH_UNITS = 16
MISMATCH_SEED = 1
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
class Tank:
    """The tank at one corner: bench inductor, bank units, sensor path and fixed capacitance.

    unit_on and unit_off are one unit cell from its schematic. drawn_on is an on unit of the drawn core,
    fitted so that drawn_on less unit_off is the core's own step per unit. Its off units' extra
    capacitance is code-independent and lands in the fixed capacitance.
    """
    unit_on: Branch
    unit_off: Branch
    drawn_on: Branch
    sense_resistance: float  # switch and coupling path, without the electrode's own 10 ohm
    coupling: float  # the sensor path's series capacitance
    sense_rest: complex = 0j  # the rest of the sense block, as capacitance (real) and conductance (imaginary)
    test_mode: complex = 0j  # the whole sense block under TEST, electrode out, likewise
    fixed: float = 0.0
    test: bool = False  # TEST mode: the 300 fF reference in, the electrode out

    def electrode(self, omega, csens):
        check_sensor(csens)
        if self.test:
            return 0j
        impedance = (self.sense_resistance + ELECTRODE_RESISTANCE + 1 / (1j * omega * (ELECTRODE_BASE + csens))
                     + 1 / (1j * omega * self.coupling))
        return 1.0 / impedance

    def bank(self, omega, code):
        on = bits(code)
        return on * self.drawn_on.admittance(omega) + (UNITS - on) * self.unit_off.admittance(omega)

    def capacitive(self, omega, code, csens):
        """Every admittance across the tank except the inductor's."""
        sense = self.test_mode if self.test else self.sense_rest
        rest = sense.real * 1j * omega + sense.imag
        return self.bank(omega, code) + self.electrode(omega, csens) + rest + 1j * omega * self.fixed

    def frequency(self, code, csens=SENSOR_NOMINAL):
        """Frequency at which the tank's susceptance is zero."""
        def susceptance(omega):
            return (self.capacitive(omega, code, csens) + inductor_admittance(omega)).imag
        low, high = 2 * math.pi * 0.5e9, 2 * math.pi * 10e9
        if susceptance(low) * susceptance(high) > 0:
            raise ModelError(f"no resonance between 0.5 and 10 GHz at code {code}")
        return brentq(susceptance, low, high, xtol=1e-3, rtol=1e-12) / (2 * math.pi)

    def calibrate(self, code, csens, measured):
        """Set the fixed capacitance so that the model gives the measured frequency."""
        self.fixed = 0.0
        omega = 2 * math.pi * measured
        rest = self.capacitive(omega, code, csens) + inductor_admittance(omega)
        self.fixed = -rest.imag / omega
        if self.fixed < 0:
            raise ModelError(f"negative fixed capacitance {self.fixed * 1e15:.4g} fF from {measured / 1e9:.6g} GHz")
        return self.fixed

    def unit_step(self, omega=2 * math.pi * BENCH_FREQUENCY, drawn=True):
        on = self.drawn_on if drawn else self.unit_on
        return (on.admittance(omega) - self.unit_off.admittance(omega)).imag / omega

    def quality(self, code, csens=SENSOR_NOMINAL):
        """Loaded Q of the passive tank at its own frequency, with its differential parallel resistance."""
        omega = 2 * math.pi * self.frequency(code, csens)
        total = self.capacitive(omega, code, csens) + inductor_admittance(omega)
        conductance = total.real
        return self.capacitive(omega, code, csens).imag / conductance, 1.0 / conductance, omega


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


def core_result(folder, frequency, unit_off):
    """An on unit of the drawn core, from its admittance at codes 0 and 15 and the off unit's."""
    admittance = {}
    for code in (0, 15):
        columns = read(Path(folder) / f"core_c{code}.txt", ("v(tankp)", "v(tankn)", "i(vtankp)", "i(vtankn)"))
        admittance[code] = differential_admittance(columns, "v(tankp)", "v(tankn)", "i(vtankp)", "i(vtankn)", frequency)
    omega = 2 * math.pi * frequency
    step = (admittance[15] - admittance[0]) / UNITS
    if step.imag <= 0:
        raise ModelError(f"the drawn core's step {step.imag / omega * 1e15:.4g} fF a unit is not positive")
    return Branch(*series_from_admittance(unit_off.admittance(omega) + step, omega))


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
    return path, coupling, whole["normal"] - branch, whole["test"]


def as_capacitance(admittance, omega):
    """An admittance as capacitance (real part) and conductance (imaginary part), for Tank.sense_rest."""
    return complex(admittance.imag / omega, admittance.real)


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

    def run(self, deck, name, parameters, header=None, whole=False):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.glob("*.txt"):
            old.unlink()
        (folder / "models.inc").write_text(header or self.header)
        (folder / "cells.inc").write_text(self.cells)
        if whole:
            (folder / "parts.inc").write_text(self.parts)
        (folder / "run.inc").write_text("".join(f".param {key}={value}\n" for key, value in parameters.items()))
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
        drive = {"freq": BENCH_FREQUENCY, "amp": self.amplitude}
        with ThreadPoolExecutor(WORKERS) as pool:
            core = pool.submit(self.run, "core", "core", drive)
            unit = pool.submit(self.run, "unit", "unit", drive)
            sense = pool.submit(self.run, "sense", "sense", dict(drive, csens=SENSOR_NOMINAL))
            mismatch = pool.submit(self.run, "mismatch", "mismatch", drive, mismatch_header(self.header))
            folders = core.result(), unit.result(), sense.result(), mismatch.result()
        unit_on, unit_off = unit_result(folders[1], BENCH_FREQUENCY)
        drawn_on = core_result(folders[0], BENCH_FREQUENCY, unit_off)
        path, coupling, rest, test = sense_result(folders[2], BENCH_FREQUENCY, SENSOR_NOMINAL)
        omega = 2 * math.pi * BENCH_FREQUENCY
        tank = Tank(unit_on, unit_off, drawn_on, path, coupling, as_capacitance(rest, omega), as_capacitance(test, omega))
        steps = mismatch_result(folders[3], BENCH_FREQUENCY)
        return tank, steps

    # WHOLE CIRCUIT
    def whole(self, runs):
        """Frequency, amplitude and mean integrator level of each (code, csens) from its own 45 ns run."""
        def one(case):
            code, csens = case
            folder = self.run("whole", f"whole_c{code}_{csens * 1e15:.0f}f", {"code": code, "csens": csens}, whole=True)
            run = extractor.Run(folder, "whole", (extractor.TANKP, extractor.TANKN, INTEGRATOR))
            window = run.time >= run.time[-1] - 10e-9
            return run.frequency(), run.amplitude(), float(np.mean(run.columns[INTEGRATOR][window]))
        try:
            with ThreadPoolExecutor(WORKERS) as pool:
                return list(pool.map(one, runs))
        except extractor.WaveformError as error:
            raise ModelError(str(error)) from None

    def noise(self, tank, measured, code=7, csens=SENSOR_NOMINAL):
        """Leeson estimate at OFFSET from a whole run's amplitude and integrator level, with what it rests on."""
        frequency = tank.frequency(code, csens)
        _, amplitude, integrator = measured
        folder = self.run("noise", "noise", {"code": code, "csens": csens, "freq": frequency, "integ": integrator},
                          whole=True)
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
    """The extracted core where it has been built, else the core's schematic."""
    if EXTRACTED.is_file():
        return EXTRACTED.read_text(), f"extracted core ({EXTRACTED.relative_to(ROOT)})"
    return "", "schematic core (spice/tultank_core.sp; run make layout for the extracted one)"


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
    on = bits(code)
    sigma = float(np.std(steps, ddof=1)) * math.sqrt(on)
    total = tank.capacitive(2 * math.pi * frequency, code, csens).imag / (2 * math.pi * frequency)
    return frequency * sigma / (2 * total)


def signoff_bench():
    """The command bench: cell benches, codes 0 to 15 on the transistors, agreement and phase noise."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    runner = Runner(folder, Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                    Path(os.environ["SIGNOFF_NETLIST"]).read_text(), float(os.environ["SIGNOFF_VDD"]),
                    float(os.environ["SIGNOFF_TEMP"]))
    tank, steps = runner.cell_benches()
    measured = runner.whole([(code, SENSOR_NOMINAL) for code in range(CODES)])
    tank.calibrate(0, SENSOR_NOMINAL, measured[0][0])
    errors = []
    for code, (frequency, *_) in enumerate(measured):
        model = tank.frequency(code, SENSOR_NOMINAL)
        errors.append(abs(model - frequency) / frequency)
        show(f"f_c{code}_ghz", frequency / 1e9)
        show(f"model_c{code}_ghz", model / 1e9)
    show("unit_on_ff", tank.unit_on.capacitance * 1e15)
    show("unit_off_ff", tank.unit_off.capacitance * 1e15)
    show("unit_step_ff", tank.unit_step() * 1e15)
    show("unit_step_schematic_ff", tank.unit_step(drawn=False) * 1e15)
    show("unit_sigma_ff", float(np.std(steps, ddof=1)) * 1e15)
    show("sense_r_ohm", tank.sense_resistance)
    show("sense_coupling_pf", tank.coupling * 1e12)
    show("fixed_ff", tank.fixed * 1e15)
    show("model_shift_mhz", (tank.frequency(7, 100e-15) - tank.frequency(7, 200e-15)) / 1e6)
    show("err_code", int(np.argmax(errors)))
    show("err_pct", 100 * max(errors))
    noise = runner.noise(tank, measured[7])
    for name, value in noise.items():
        show(name, value)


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
    cases = list(dict.fromkeys([(0, SENSOR_NOMINAL), (code, csens), (7, SENSOR_NOMINAL)]))
    measured = dict(zip(cases, runner.whole(cases)))
    tank.calibrate(0, SENSOR_NOMINAL, measured[0, SENSOR_NOMINAL][0])
    model = tank.frequency(code, csens)
    transistors = measured[code, csens][0]
    sigma = spread(tank, steps, code, csens)
    noise = runner.noise(tank, measured[7, SENSOR_NOMINAL])
    print(f"corner {corner.name} ({corner.process}, {corner.vdd} V, {corner.temp:g} C), code {code}, sensor {csens * 1e15:g} fF")
    print(f"netlist: {which}")
    print(f"model frequency = {model / 1e9:.5f} GHz")
    print(f"transistors     = {transistors / 1e9:.5f} GHz (one 45 ns run at a 4 ps step, this code and sensor)")
    print(f"model error     = {100 * (model - transistors) / transistors:+.3f}% against that run; the model's fixed "
          f"capacitance comes from code 0 at 100 fF at this corner"
          + (", so this point agrees by construction" if (code, csens) == (0, SENSOR_NOMINAL) else ""))
    print(f"unit mismatch   = {sigma / 1e6:.3f} MHz one sigma ({100 * sigma / model:.3f}%), from {MISMATCH_UNITS} units "
          f"of seed {MISMATCH_SEED} ({np.std(steps, ddof=1) * 1e15:.3f} fF a unit step) with the on units independent")
    print(f"phase noise     = {noise['pn_1m_dbc']:.1f} dBc/Hz at 1 MHz, code 7 (estimate: Leeson with the active devices' "
          f"noise from .noise at their DC operating point, tank Q {noise['q_tank']:.1f}, amplitude {noise['amplitude_mv']:.0f} mV)")


def calibrated(corner, netlist, name):
    """Cell benches and the code-0 run at a corner: the calibrated tank and the mismatch sample."""
    runner = Runner(ROOT / "build" / "model" / name, header(corner), netlist, corner.vdd, corner.temp)
    tank, steps = runner.cell_benches()
    measured = runner.whole([(0, SENSOR_NOMINAL)])
    tank.calibrate(0, SENSOR_NOMINAL, measured[0][0])
    return tank, steps


def test_table(args):
    """TEST-mode frequencies at SCODE 0 to 15 for the sequencer's testbench, tt, slow and fast."""
    table = corners(args.limits)
    netlist, which = local_netlist()
    result = {"generated_by": "python -m tultank.model --test-table", "tank_hz": {}, "unit_step_ff": {}}
    for name in ("tt", "slow", "fast"):
        tank, _ = calibrated(table[name], netlist, f"test_table_{name}")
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
    tanks = {name: calibrated(table[name], netlist, f"records_{name}") for name in ("tt", "slow", "fast")}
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
