import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HERE = ROOT / "flow"
DESIGN = "tultank_seq"
PLATFORM = "ihp-sg13g2"
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


def fail(message):
    sys.exit(f"flow: {message}")


def run(command, log, cwd=None, env=None):
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status:
        fail(f"{command[0]} stopped with status {status}, see {log}")


def main():
    # TOOLS
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    pdk_root = Path(os.environ.get("PDK_ROOT", ""))
    if not (flow_home / "Makefile").is_file() or not (flow_home / "platforms" / PLATFORM).is_dir():
        fail("no OpenROAD-flow-scripts with ihp-sg13g2 at FLOW_HOME")
    drc_script = pdk_root / PLATFORM / "libs.tech/klayout/tech/drc/run_drc.py"
    if not drc_script.is_file():
        fail("no ihp-sg13g2 DRC deck under PDK_ROOT")
    for tool in ("openroad", "yosys", "klayout", "make"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")

    # STOCK FLOW
    work = ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    env = dict(os.environ, TULTANK_ROOT=str(ROOT), NUM_CORES=str(min(4, os.cpu_count() or 1)))
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={HERE / 'config.mk'}", "finish"],
        work / "flow.log", cwd=work, env=env)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            fail(f"the flow wrote no {name}")

    # SLACK, ONE CORNER AT A TIME
    setup, hold = [], []
    for corner, liberty in LIBERTY.items():
        log = work / f"slack_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", str(HERE / "slack.tcl")], log, env=dict(
            os.environ, FLOW_RESULTS=str(results), FLOW_SDC=str(HERE / "constraint.sdc"),
            FLOW_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / liberty)))
        text = log.read_text()
        for name, values in (("setup_slack_ns", setup), ("hold_slack_ns", hold)):
            found = re.findall(rf"^{name} (-?[0-9.]+(?:e[-+]?[0-9]+)?)$", text, re.MULTILINE)
            if len(found) != 1:
                fail(f"no {name} in {log}")
            values.append(float(found[0]))
        print(f"{corner}: setup {setup[-1]:.3f} ns, hold {hold[-1]:.3f} ns")

    # ROUTING VIOLATIONS
    route = logs / "5_2_route.json"
    if not route.is_file():
        fail(f"no {route}")
    routing = json.loads(route.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(routing, int):
        fail(f"no detailed-route violation count in {route}")

    # KIT DRC OF THE ROUTED BLOCK
    # Density is left out: it is judged on the whole chip after fill, not on one block.
    drc = work / "drc"
    drc.mkdir()
    # One process runs every table: split four ways, each table loads the layout in a process of its own,
    # and the same checks took 854 s of CPU against 528 s in one (483 s of wall time against 403 s).
    run([sys.executable, str(drc_script), f"--path={results / '6_final.gds'}", f"--topcell={DESIGN}",
         f"--run_dir={drc}", "--mp=1", "--no_density"], work / "drc.log", cwd=drc)
    databases = list(drc.glob("*.lyrdb"))
    if len(databases) != 1:
        fail(f"expected one DRC result database in {drc}, found {len(databases)}")
    try:
        kit = len(ElementTree.parse(databases[0]).getroot().findall("./items/item"))
    except ElementTree.ParseError as error:
        fail(f"{databases[0]}: {error}")
    print(f"routing violations {routing}, kit DRC errors {kit}")

    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"violations = {routing + kit}")


if __name__ == "__main__":
    main()
