import argparse
import re
import sys
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[2]
FIGURES = ("failures", "cal_time_us", "cases")


def stop(message, log=None):
    print(f"logic bench did not run: {message}", file=sys.stderr)
    if log is not None and log.exists():
        print("".join(log.read_text(errors="replace").splitlines(keepends=True)[-20:]), file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description="cocotb bench of sol_ctrl with the model's comparator")
    parser.add_argument("--build", default="build/logic", help="build folder, from the project root")
    parser.add_argument("--time-name", default="cal_time_us", help="name printed for the calibration time")
    args = parser.parse_args()

    build = ROOT / args.build
    build.mkdir(parents=True, exist_ok=True)
    build_log = build / "build.log"
    sim_log = build / "sim.log"

    # The simulator's Python takes its path from ours, so the model is found from the root.
    sys.path.insert(0, str(ROOT))
    try:
        runner = get_runner("icarus")
        runner.build(sources=[ROOT / "rtl" / "sol_ctrl.sv"], hdl_toplevel="sol_ctrl", build_dir=build,
                     timescale=("1ns", "1ps"), always=True, log_file=build_log)
    except (RuntimeError, SystemExit, OSError) as error:
        stop(f"build failed ({error})", build_log)

    try:
        results = runner.test(test_module="sol_ctrl_bench", hdl_toplevel="sol_ctrl", build_dir=build,
                              test_dir=build, seed=1, log_file=sim_log)
        tests, crashed = get_results(results)
    except (RuntimeError, SystemExit, OSError) as error:
        stop(f"simulation failed ({error})", sim_log)
    if crashed:
        stop(f"{crashed} of {tests} cocotb tests raised", sim_log)

    # SUMMARY
    lines = sim_log.read_text(errors="replace").splitlines()
    values = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match and match[1] in FIGURES:
            values.setdefault(match[1], []).append(match[2])
    if any(len(values.get(name, [])) != 1 for name in FIGURES):
        stop("the summary lines are missing or repeated", sim_log)

    for line in lines:
        if line.startswith("FAIL "):
            print(line)
    print(f"failures = {values['failures'][0]}")
    print(f"{args.time_name} = {values['cal_time_us'][0]}")
    print(f"cases = {values['cases'][0]}")


if __name__ == "__main__":
    main()
