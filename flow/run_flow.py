#!/usr/bin/env python3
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
FLOW = ROOT / "flow"
# Under signoff the flow works in the run's own folder, so two runs never share one.
BUILD = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "tatrec_ctrl"
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
FLOW_MINUTES = 80
STA_MINUTES = 10
# CI runs the flow beside the lane transients, which must keep their cores.
NICENESS = 10


class FlowError(RuntimeError):
    pass


# REPORTS

def worst_slack(text, side):
    """The one `worst slack max|min` line of an OpenSTA log, in ns."""
    values = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"expected one 'worst slack {side}' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"worst slack {side} is {values[0]!r}") from None
    # OpenSTA prints INF where no path was timed, which must never pass as slack.
    if not math.isfinite(value):
        raise FlowError(f"worst slack {side} is {values[0]}: nothing was timed")
    return value


def no_warnings(text):
    """Fail on any warning or error of a timing session, such as an SDC name that matched nothing."""
    for line in text.splitlines():
        if re.match(r"^(\[(WARNING|ERROR)\b|(Warning|Error)\b)", line):
            raise FlowError(f"the timing session said: {line.strip()}")


def route_violations(text):
    """DRC violations and antenna nets left by the detailed router, from the metrics of its stage."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a table")
    total = 0
    for name in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"route metric {name} is {value!r}")
        total += value
    return total


def cell_count(text):
    """Cells of the last `report_cell_usage` table in a log, less fill and tap cells."""
    tables = text.split("Cell type report:")
    if len(tables) < 2:
        raise FlowError("the log has no cell type report")
    rows = {}
    for line in tables[-1].splitlines()[1:]:
        match = re.match(r"^\s+(\S.*?)\s+(\d+)\s+[\d.]+\s*$", line)
        if not match:
            break
        rows[match.group(1)] = int(match.group(2))
    if "Total" not in rows:
        raise FlowError("the cell type report has no total")
    return rows["Total"] - rows.get("Fill cell", 0) - rows.get("Tap cell", 0)


# STEPS

def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"{path} can't be read: {error.strerror}") from None


def run(command, log, minutes, env):
    # The step runs in a session of its own, so a time-out or a stop of this script ends the tools under make too.
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, cwd=BUILD, env=env,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {minutes} minutes, see {log}") from None
        finally:
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
    if code:
        tail = "".join(read(log).splitlines(keepends=True)[-30:])
        raise FlowError(f"{command[0]} exited with {code}, see {log}\n{tail}")


def stop(number, frame):
    raise SystemExit(f"flow stopped by signal {number}")


def environment():
    env = dict(os.environ)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    # signoff sets OMP_NUM_THREADS to the bench's one core, and the flow's nproc follows it, so the thread count
    # is set from the cores this process may run on. The flow is niced, so it only fills what the lanes leave.
    env["NUM_CORES"] = str(len(os.sched_getaffinity(0)))
    # Yosys's abc hangs with a long TMPDIR.
    env["TMPDIR"] = "/tmp"
    for tool in ("make", "yosys", "openroad"):
        if not shutil.which(tool, path=env.get("PATH")):
            raise FlowError(f"{tool} is not on PATH")
    if not Path(env["FLOW_HOME"], "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {env['FLOW_HOME']}")
    return env


def main():
    start = time.monotonic()
    signal.signal(signal.SIGTERM, stop)
    os.nice(NICENESS)
    try:
        env = environment()
        if BUILD.exists():
            shutil.rmtree(BUILD)
        BUILD.mkdir(parents=True)
        logs = BUILD / "logs" / PLATFORM / DESIGN / "base"
        results = BUILD / "results" / PLATFORM / DESIGN / "base"

        # STOCK FLOW THROUGH THE FINAL REPORT
        run(["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
             f"WORK_HOME={BUILD}", str(logs / "6_report.log")], BUILD / "flow.log", FLOW_MINUTES, env)
        violations = route_violations(read(logs / "5_2_route.json"))
        cells = cell_count(read(logs / "6_report.log"))

        # EACH CORNER ALONE ON THE ROUTED DESIGN
        slacks = {}
        for corner, liberty in LIBERTY.items():
            corner_env = dict(env, TATREC_LIBERTY=f"{env['FLOW_HOME']}/platforms/{PLATFORM}/lib/{liberty}",
                              TATREC_ODB=str(results / "6_final.odb"), TATREC_SPEF=str(results / "6_final.spef"),
                              TATREC_SDC=str(FLOW / "tatrec_ctrl.sdc"), TATREC_REPORT=str(BUILD / f"sta_{corner}.rpt"))
            log = BUILD / f"sta_{corner}.log"
            run(["openroad", "-no_init", "-exit", str(FLOW / "sta.tcl")], log, STA_MINUTES, corner_env)
            text = read(log)
            no_warnings(text)
            slacks[corner] = (worst_slack(text, "max"), worst_slack(text, "min"))
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"cells = {cells}")
    print(f"wall_minutes = {(time.monotonic() - start) / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
