import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAILURE = re.compile(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|cannot open|no such command")


class BenchError(Exception):
    pass


# ENVIRONMENT

def settings_from_environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise BenchError(f"{name} names no file: {settings[name]}")
    settings["vdd"] = float(settings["SIGNOFF_VDD"])
    check_corner(Path(settings["SIGNOFF_HEADER"]).read_text(), os.environ.get("SIGNOFF_PROCESS", ""),
                 os.environ.get("SIGNOFF_TEMP", ""), settings["vdd"])
    return settings


def mos_models(header):
    """The sections of the low-voltage MOS corner library that a header loads."""
    return re.findall(r"(?m)^\.lib\s+\S*cornerMOSlv\.lib\s+(\S+)", header)


def check_corner(header, process, temperature, vdd):
    """The header loads the MOS models, temperature and supply of the corner that the bench was told it runs."""
    models = mos_models(header)
    if models not in ([f"mos_{process}"], [f"mos_{process}_mismatch"]):
        raise BenchError(f"the header loads MOS models {models}, not mos_{process}")
    temperatures = [float(value) for value in re.findall(r"(?m)^\.temp\s+(\S+)", header)]
    if not temperature or temperatures != [float(temperature)]:
        raise BenchError(f"the header sets temperature {temperatures}, not {temperature}")
    supplies = [float(value) for value in re.findall(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", header)]
    if supplies != [vdd]:
        raise BenchError(f"the header sets vdd {supplies}, not {vdd}")


def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# DECKS

def project_includes(text):
    """Point a deck's .include lines for files of the project at their absolute paths."""
    def absolute(match):
        return f'{match.group(1)}"{ROOT / match.group(2)}"'
    return re.sub(r'(?im)^(\.include\s+)"?((?:spice|build)/[^"\s]+)"?', absolute, text)


def deck_from_file(settings, name):
    """A deck of spice/ with the corner's header and the leaf cells in front of its body."""
    path = ROOT / "spice" / name
    if not path.is_file():
        raise BenchError(f"deck {path} is missing")
    title, _, body = path.read_text().partition("\n")
    includes = [f'.include "{settings["SIGNOFF_HEADER"]}"', f'.include "{settings["SIGNOFF_NETLIST"]}"']
    return "\n".join([title, *includes, project_includes(body)])


# RUNS

def _failure(log, returncode):
    bad = [line for line in log.split("\n") if FAILURE.search(line)]
    if returncode != 0 or bad:
        return bad[0] if bad else f"exit {returncode}"
    return None


def run(folder, name, text):
    """Run one deck in folder; a non-zero exit or an error line in the log fails the bench."""
    run_all(folder, [(name, text, {})])


def run_all(folder, runs, jobs=1, niceness=0, follow=None):
    """Run (name, deck, files) in folders of their own under folder, up to jobs at once, and return the logs.

    files maps a file name to the text written beside the deck (a parameter file the deck includes). niceness is the
    amount by which every run is niced, or a dict of it by run name. follow, if given, is called with the names of
    the runs that have ended well so far each time one ends, and returns more runs to start."""
    folder = Path(folder)
    pending = list(runs)
    active = []
    logs = {}
    failures = []
    ended_well = set()
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    while pending or active:
        while pending and len(active) < max(1, jobs):
            name, text, files = pending.pop(0)
            place = folder / name
            place.mkdir(parents=True, exist_ok=True)
            for file_name, content in files.items():
                (place / file_name).write_text(content)
            (place / f"{name}.sp").write_text(text)
            log = open(place / f"{name}.log", "w")
            level = niceness.get(name, 0) if isinstance(niceness, dict) else niceness
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=place, env=environment,
                                       stdout=log, stderr=subprocess.STDOUT, text=True,
                                       preexec_fn=(lambda: os.nice(level)) if level else None)
            active.append((name, place, process, log))
        finished = [entry for entry in active if entry[2].poll() is not None]
        if not finished:
            # Waits for any run to end without reaping it, so that its own Popen still reads the exit code.
            os.waitid(os.P_ALL, 0, os.WEXITED | os.WNOWAIT)
            continue
        for entry in finished:
            active.remove(entry)
            name, place, process, log = entry
            log.close()
            text = (place / f"{name}.log").read_text()
            logs[name] = text
            failure = _failure(text, process.returncode)
            if failure:
                failures.append(f"ngspice failed on {name}: {failure}")
            else:
                ended_well.add(name)
                if follow and not failures:
                    try:
                        pending += follow(set(ended_well))
                    except BenchError as error:
                        failures.append(str(error))
    if failures:
        raise BenchError("; ".join(failures))
    return logs


def figures(log):
    """The name = number lines that a deck echoes."""
    values = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", log):
        try:
            values[name] = float(value)
        except ValueError:
            continue
    return values
