"""Copy the block fits of a recorded model run into tests/cases/fit_CORNER.json for the logic bench.

Usage: python3 benches/record_fits.py RUN_FOLDER CORNER...

RUN_FOLDER is the --out folder of `make fits`; each corner's fit.json is read from RUN_FOLDER/spec/model/CORNER.
The copies are generated files: their source field names this script, the run and the commit it ran on.
"""
import json
import subprocess
import sys
from pathlib import Path

from model.fit import BlockFit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def commit_name():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--short", "xschem", "spice", "benches", "model"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.split("\n")
    paths = sorted(line[3:] for line in changed if line.strip())
    return head + (f" with uncommitted changes to {', '.join(paths)}" if paths else "")


def main(folder, corners):
    folder = Path(folder)
    commit = commit_name()
    for corner in corners:
        path = folder / "spec" / "model" / corner / "fit.json"
        data = json.loads(path.read_text())
        BlockFit.from_json(path)                 # refuses a fit that the model cannot use
        data["source"] = (f"written by benches/record_fits.py from `make fits` (record doc/runs/model_fits.txt) "
                          f"at commit {commit}; {data['source']}")
        (CASES / f"fit_{corner}.json").write_text(json.dumps(data, indent=1) + "\n")
        print(f"tests/cases/fit_{corner}.json from {path}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2:])
