import json
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
SEED = 20261220


class TrainingError(Exception):
    pass


def train(fit_path, folder):
    """Runs the controller's RTL in Icarus around the loop model of fit_path, from reset on the training pattern.

    Returns the training record that the cocotb module writes (lock time, codes, trace, jitter tolerance)."""
    work = (Path(folder) / "training").resolve()
    work.mkdir(parents=True, exist_ok=True)
    record = work / "training.json"
    record.unlink(missing_ok=True)
    if not SOURCES:
        raise TrainingError("no RTL in rtl/")
    runner = get_runner("icarus")
    build = work / "sim_build"
    runner.build(sources=SOURCES, hdl_toplevel="tatrec_ctrl", build_args=["-g2012"], build_dir=build,
                 timescale=("1ns", "1ps"), always=True, log_file=work / "build.log")
    # The runner hands the simulator this process's sys.path as PYTHONPATH.
    for place in (str(ROOT), str(ROOT / "tb")):
        if place not in sys.path:
            sys.path.insert(0, place)
    runner.test(test_module="benches.training_cocotb", hdl_toplevel="tatrec_ctrl", build_dir=build, test_dir=work,
                seed=SEED, results_xml=str(work / "results.xml"), log_file=work / "training.log",
                extra_env={"TATREC_FIT": str(Path(fit_path).resolve()),
                           "TATREC_TRAINING": str(record)})
    if not record.is_file():
        raise TrainingError(f"the training run wrote no record ({work / 'training.log'})")
    return json.loads(record.read_text())
