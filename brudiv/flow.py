import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_DIR = ROOT / "flow" / "brudiv_ctrl"
DESIGN_CONFIG = DESIGN_DIR / "config.mk"
STA_SCRIPT = DESIGN_DIR / "sta.tcl"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
MAKE_VARS = ("CORNERS", "LOG_DIR", "REPORTS_DIR", "RESULTS_DIR", "SDC_FILE")
TIME_LIMIT_S = 1200


class FlowError(Exception):
    pass


def parse_make_vars(text, names):
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError(f"the flow's makefile gave no value for {', '.join(missing)}")
    return found


def drc_count(metrics_path, report_path):
    try:
        metrics = json.loads(Path(metrics_path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"can't read the routing metrics {metrics_path}: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"{metrics_path} has no detailedroute__route__drc_errors count")
    try:
        report = Path(report_path).read_text()
    except OSError as error:
        raise FlowError(f"can't read the routing violation report: {error}") from None
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if listed != count:
        raise FlowError(f"{report_path} lists {listed} violations, the router's metrics {count}")
    return count


def design_size(report_path):
    try:
        metrics = json.loads(Path(report_path).read_text())
        count = int(metrics["finish__design__instance__count"])
        area = float(metrics["finish__design__instance__area"])
        die = float(metrics["finish__design__die__area"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlowError(f"can't read cell count and area from {report_path}: {error!r}") from None
    return count, area, die


def parse_slacks(text):
    slacks = {}
    for check in ("setup", "hold"):
        values = re.findall(rf"^{check} slack: (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"expected one '{check} slack' line in the timing log, found {len(values)}")
        try:
            value = float(values[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise FlowError(f"unparsed {check} slack '{values[0]}'")
        # OpenSTA reports 1e30 where no path is constrained
        if abs(value) >= 1e6:
            raise FlowError(f"{check} slack {values[0]} means that no path was timed")
        slacks[check] = value
    return slacks["setup"], slacks["hold"]


def make_vars(make, names, env, cwd):
    printed = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True, text=True,
                             env=env, cwd=cwd)
    if printed.returncode != 0:
        raise FlowError(f"the flow's makefile can't be read:\n{printed.stderr.strip()}")
    return parse_make_vars(printed.stdout, names)


def run(command, log_path, env, cwd):
    with open(log_path, "w") as log:
        # a session of its own, so that a time-out stops make's children with it
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                   start_new_session=True)
        try:
            returncode = process.wait(timeout=TIME_LIMIT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {TIME_LIMIT_S} s, see {log_path}") from None
    if returncode != 0:
        tail = Path(log_path).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} failed ({returncode}), see {log_path}:\n"
                        + "\n".join(tail))


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in ("make", "sta", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    make = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={DESIGN_CONFIG}", f"WORK_HOME={work}"]
    env = dict(os.environ)

    # a fresh run every time, because make doesn't see changes to the config
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    flow_vars = make_vars(make, MAKE_VARS, env, work)
    corners = flow_vars["CORNERS"].split()
    libs = make_vars(make, [f"{corner.upper()}_LIB_FILES" for corner in corners], env, work)

    start = time.monotonic()
    run(make, work / "flow.log", env, work)
    minutes = (time.monotonic() - start) / 60

    results = Path(flow_vars["RESULTS_DIR"])
    logs = Path(flow_vars["LOG_DIR"])
    violations = drc_count(logs / "5_2_route.json", Path(flow_vars["REPORTS_DIR"]) / "5_route_drc.rpt")
    count, area, die = design_size(logs / "6_report.json")
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")

    slacks = {}
    for corner in corners:
        corner_env = dict(env, BRUDIV_CTRL_LIB=libs[f"{corner.upper()}_LIB_FILES"],
                          BRUDIV_CTRL_NETLIST=str(results / "6_final.v"),
                          BRUDIV_CTRL_SPEF=str(results / "6_final.spef"),
                          BRUDIV_CTRL_SDC=flow_vars["SDC_FILE"])
        log = work / f"sta_{corner}.log"
        run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], log, corner_env, work)
        slacks[corner] = parse_slacks(log.read_text(errors="replace"))

    print(f"flow run in {work}: {minutes:.1f} min")
    print(f"cells: {count} placed, {area:.1f} um2 of cells in a {die:.1f} um2 die")
    for corner, (setup, hold) in slacks.items():
        print(f"{corner} corner: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
    print(f"drc_violations = {violations}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.3f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"brudiv.flow: {error}", file=sys.stderr)
        sys.exit(1)
