#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

FLOW = pathlib.Path(__file__).resolve().parent
STAGE = "sky130hd/sol_ctrl/base"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"

# Fixed limits, five times a clean run and inside the 30 minutes that signoff gives a bench run
FLOW_LIMIT_S = 1500
STA_LIMIT_S = 120


class FlowError(Exception):
    pass


# REPORT READING
def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def last_count(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no {what} found")
    return int(found[-1])


def drc_items(lyrdb):
    """Items in a KLayout report database, which lists none as an empty <items> element."""
    try:
        items = ElementTree.fromstring(lyrdb).find("items")
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable DRC report: {error}")
    if items is None:
        raise FlowError("no list of items in the DRC report")
    return len(items.findall("item"))


def route_violations(route_log, lyrdb):
    """Violations left by the detailed router, antenna violations of the routed nets and items of the
    flow's KLayout DRC of the final GDS (its back-end and grid rules)."""
    if "Complete detail routing" not in route_log:
        raise FlowError("detailed routing did not complete")
    routing = last_count(route_log, r"Number of violations = (\d+)\.", "violation count of detailed routing")
    antenna_nets = last_count(route_log, r"Found (\d+) net violations\.", "antenna check of the routed layout")
    return routing + antenna_nets + drc_items(lyrdb)


def section_slack(report, check):
    """The worst slack that report_worst_slack printed under the line '== CHECK'."""
    sections = re.split(r"^== (\w+)\s*$", report, flags=re.M)
    bodies = [body for name, body in zip(sections[1::2], sections[2::2]) if name == check]
    if len(bodies) != 1:
        raise FlowError(f"{len(bodies)} sections '== {check}' in the timing report, expected one")
    side = {"setup": "max", "hold": "min"}[check]
    values = re.findall(rf"^worst slack {side} (\S+)\s*$", bodies[0], flags=re.M)
    if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
        raise FlowError(f"no worst {check} slack in the timing report: {values}")
    return float(values[0])


def worst_slacks(reports):
    """Worst setup and hold slack over the timing reports of all corners, in ns."""
    if set(reports) != set(CORNERS):
        raise FlowError(f"timing reports for {sorted(reports)}, expected {sorted(CORNERS)}")
    setup = min(section_slack(report, "setup") for report in reports.values())
    hold = min(section_slack(report, "hold") for report in reports.values())
    return setup, hold


# TOOL RUNS
def run(command, log, env, limit):
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, env=env,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {limit} s, see {log}")
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code}, see {log}")


def environment():
    env = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name):
            raise FlowError(f"{name} is not set")

    # Yosys's abc hangs without a usable terminal type or under a long TMPDIR.
    env["TMPDIR"] = "/tmp"
    if env.get("TERM", "dumb") == "dumb":
        env["TERM"] = "xterm"
    return env


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run sol_ctrl through the stock OpenROAD flow and print "
                                                 "its routing violations and worst slacks.")
    parser.add_argument("work", type=pathlib.Path, help="folder for the flow's work, logs, results and reports")
    args = parser.parse_args(argv)
    work = args.work.resolve()

    try:
        env = environment()
        for name in ("logs", "objects", "reports", "results"):
            shutil.rmtree(work / name, ignore_errors=True)
        work.mkdir(parents=True, exist_ok=True)

        # FLOW
        # The stock DRC deck asks KLayout for four threads, so a copy with one goes in the work folder.
        deck = pathlib.Path(env["FLOW_HOME"]) / "platforms" / "sky130hd" / "drc" / "sky130hd.lydrc"
        text, count = re.subn(r"^threads\(\d+\)$", "threads(1)", read(deck), flags=re.M)
        if count != 1:
            raise FlowError(f"{deck} sets the thread count {count} times, expected once")
        (work / deck.name).write_text(text)

        run(["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
             "NUM_CORES=1", f"KLAYOUT_DRC_FILE={work / deck.name}", "drc"], work / "flow.log", env, FLOW_LIMIT_S)
        violations = route_violations(read(work / "logs" / STAGE / "5_2_route.log"),
                                      read(work / "reports" / STAGE / "6_drc.lyrdb"))
        print(f"route_violations = {violations}")

        # TIMING
        results = work / "results" / STAGE
        for view in ("6_final.odb", "6_final.spef"):
            if not (results / view).is_file():
                raise FlowError(f"the flow left no {results / view}")
        reports = {}
        for corner, name in CORNERS.items():
            log = work / f"sta_{corner}.log"
            sta_env = dict(env, STA_LIBERTY=str(pathlib.Path(env["PDK_ROOT"]) / LIBERTY.format(name)),
                           STA_ODB=str(results / "6_final.odb"), STA_SPEF=str(results / "6_final.spef"),
                           STA_SDC=str(FLOW / "constraint.sdc"))
            run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "sta.tcl")],
                log, sta_env, STA_LIMIT_S)
            reports[corner] = read(log)
        setup, hold = worst_slacks(reports)
        print(f"setup_slack_ns = {setup}")
        print(f"hold_slack_ns = {hold}")
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
