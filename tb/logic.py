#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
SEED = 20261219
ALONE = ("fine_phases_ss", "recentre_every_code")  # about a hundred seconds each, so each runs in its own group
GROUPS = 4
RESET_FIGURES = ("unknown_outputs", "wrong_outputs")


class BenchError(RuntimeError):
    pass


def work_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    path = Path(folder) if folder else ROOT / "build" / "logic"
    path.mkdir(parents=True, exist_ok=True)
    return path


# RESET TEST

def reset_figures(text):
    """The two counts that tb/reset_tb.sv prints, each exactly once."""
    figures = {}
    for line in text.splitlines():
        name, sep, value = line.partition("=")
        name = name.strip()
        if sep and name in RESET_FIGURES:
            if name in figures:
                raise BenchError(f"the reset test printed {name} twice")
            try:
                figures[name] = int(value)
            except ValueError:
                raise BenchError(f"the reset test printed {line.strip()!r}") from None
    missing = [name for name in RESET_FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the reset test did not print {', '.join(missing)}")
    return figures


def run_reset(work):
    binary = work / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "reset_tb", str(TB / "reset_tb.sv"),
                            *map(str, SOURCES)], capture_output=True, text=True)
    if build.returncode:
        raise BenchError(f"iverilog failed on the reset test:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=work)
    (work / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise BenchError(f"the reset test stopped with code {run.returncode} ({work / 'reset.log'})")
    return reset_figures(run.stdout)


# LOOP CASES

def case_entries(results, report):
    """One entry per cocotb test: its own record, or a failure if it raised before recording."""
    entries = {}
    if results.exists():
        for line in results.read_text().splitlines():
            if line.strip():
                entry = json.loads(line)
                entries[entry["case"]] = entry
    try:
        tests = ElementTree.parse(report).getroot().iter("testcase")
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"no readable cocotb results in {report}: {error}") from None
    ordered = []
    for test in tests:
        name = test.get("name")
        problem = test.find("failure")
        if problem is None:
            problem = test.find("error")
        if name in entries:
            ordered.append(entries.pop(name))
        else:
            message = problem.get("message", "") if problem is not None else "no result recorded"
            ordered.append({"case": name, "failed": 1, "figures": {}, "note": f"raised: {message}"})
    if entries:
        raise BenchError(f"results for cases that cocotb did not run: {sorted(entries)}")
    if not ordered:
        raise BenchError("cocotb ran no case")
    return ordered


def run_cases(work, names):
    results = work / "cases.jsonl"
    report = work / "results.xml"
    results.unlink(missing_ok=True)
    report.unlink(missing_ok=True)
    runner = get_runner("icarus")
    build = work / "sim_build"
    try:
        runner.build(sources=SOURCES, hdl_toplevel="tatrec_ctrl", build_args=["-g2012"], build_dir=build,
                     timescale=("1ns", "1ps"), always=True, log_file=work / "build.log")
    except (SystemExit, subprocess.CalledProcessError) as error:
        raise BenchError(f"the RTL did not build ({work / 'build.log'}): {error}") from None

    # The runner exits when a case raised. Such a case is read from the report as a failure, and
    # a missing or unreadable report stops the bench.
    path = os.pathsep.join([str(TB), str(ROOT)] + [p for p in [os.environ.get("PYTHONPATH")] if p])
    try:
        runner.test(test_module="cases", hdl_toplevel="tatrec_ctrl", build_dir=build, test_dir=work,
                    seed=SEED, testcase=names or None, results_xml=str(report), log_file=work / "cases.log",
                    extra_env={"PYTHONPATH": path, "TATREC_LOGIC_RESULTS": str(results)})
    except SystemExit:
        pass
    return case_entries(results, report)


def case_names():
    """Every case of tb/cases.py, in file order."""
    text = (TB / "cases.py").read_text()
    names = re.findall(r"(?m)^@cocotb\.test\(\)\nasync def (\w+)\(", text)
    if len(names) != len(re.findall(r"(?m)^@cocotb\.test", text)):
        raise BenchError("a cocotb.test in tb/cases.py is not written as @cocotb.test() over its async def")
    return names


def case_groups(names):
    """The long cases alone, and the others dealt out over the remaining groups."""
    alone = [[name] for name in names if name in ALONE]
    others = [name for name in names if name not in ALONE]
    count = max(GROUPS - len(alone), 1)
    return alone + [others[index::count] for index in range(count) if others[index::count]]


def run_groups(work, groups):
    """Each group in its own Icarus run and folder, side by side; the cases come back in file order."""
    children = []
    for index, names in enumerate(groups):
        folder = work / f"group{index}"
        folder.mkdir(parents=True, exist_ok=True)
        log = open(folder / "group.log", "w")
        child = subprocess.Popen([sys.executable, __file__, "--group", *names], stdout=log, stderr=subprocess.STDOUT,
                                 env=dict(os.environ, SIGNOFF_DIR=str(folder)))
        children.append((folder, child, log))
    for _, child, log in children:
        child.wait()
        log.close()
    entries = []
    for (folder, child, _), names in zip(children, groups):
        if child.returncode:
            raise BenchError(f"the case group in {folder} stopped with code {child.returncode} ({folder / 'group.log'})")
        found = case_entries(folder / "cases.jsonl", folder / "results.xml")
        if sorted(entry["case"] for entry in found) != sorted(names):
            raise BenchError(f"the case group in {folder} ran {[entry['case'] for entry in found]}, not {names}")
        entries += found
    order = {name: index for index, name in enumerate(case_names())}
    return sorted(entries, key=lambda entry: order.get(entry["case"], len(order)))


def main(arguments):
    work = work_dir()
    if arguments[:1] == ["--group"]:
        try:
            run_cases(work, arguments[1:])
        except (BenchError, subprocess.SubprocessError, OSError) as error:
            print(f"case group could not run: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        reset = run_reset(work)
        names = arguments or case_names()
        if not names:
            raise BenchError("tb/cases.py names no case")
        cases = run_groups(work, case_groups(names))
    except (BenchError, subprocess.SubprocessError, OSError) as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    reset_failed = int(reset["unknown_outputs"] > 0 or reset["wrong_outputs"] > 0)
    lines = [("case_reset", reset_failed)]
    failures = reset_failed
    for entry in cases:
        failures += entry["failed"]
        lines.append((f"case_{entry['case']}", entry["failed"]))
        lines.extend(entry["figures"].items())
        if entry["failed"]:
            print(f"{entry['case']} failed: {entry['note']}", file=sys.stderr)

    print(f"failures = {failures}")
    print(f"cases = {len(cases) + 1}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
