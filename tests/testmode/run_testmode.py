import argparse
import json
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent


def main():
    parser = argparse.ArgumentParser(description="Runs the sequencer's cocotb testbench on Icarus")
    parser.add_argument("--model", default=os.environ.get("TULTANK_TEST_MODE_MODEL", ROOT / "tultank" / "model_test_mode.json"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", ROOT / "build" / "testmode"))
    parser.add_argument("--cases", default="", help="names of the cases to run, all when empty")
    args = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"testmode: {tool} not found")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        sys.exit("testmode: cocotb not installed (make venv)")
    sys.path.insert(0, str(ROOT))
    from tultank import testmode
    model = Path(args.model).resolve()
    try:
        testmode.load_model(model)
    except testmode.ModelError as error:
        sys.exit(f"testmode: {error}")

    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    result = out / "testmode.json"
    result.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "rtl" / "tultank_seq.sv", HERE / "harness.sv"],
        hdl_toplevel="tultank_seq_harness",
        build_dir=out / "sim_build",
        always=True,
    )
    runner.test(
        test_module="sequencer_bench",
        hdl_toplevel="tultank_seq_harness",
        test_dir=HERE,
        build_dir=out / "sim_build",
        results_xml=str(out / "results.xml"),
        log_file=out / "sim.log",
        extra_env={
            "PYTHONPATH": os.pathsep.join([str(ROOT), str(HERE)]),
            "TULTANK_TEST_MODE_MODEL": str(model),
            "TESTMODE_RESULT": str(result),
            "TESTMODE_CASES": args.cases,
        },
    )
    if not result.is_file():
        sys.exit(f"testmode: the testbench wrote no results, see {out / 'sim.log'}")
    data = json.loads(result.read_text())

    print(f"model: {model} ({data['model']})")
    print(f"{'case':28} {'corner':6} {'clock':>7} {'expect':>6} {'step':>5} {'codes':>5}  result")
    for case in data["cases"]:
        failures = case["failures"]
        verdict = "; ".join(failures[:3]) + (f"; {len(failures) - 3} more" if len(failures) > 3 else "") or "pass"
        print(f"{case['name']:28} {case['corner']:6} {case['clock_mhz']:5.0f}MHz {case['expected_step']:6d} "
              f"{str(case['fail_step']):>5} {case['codes_checked']:5d}  {verdict}")
    print(f"failures = {data['failures']}")
    print(f"steps = {data['steps']}")


if __name__ == "__main__":
    main()
