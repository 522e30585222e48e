# Build on a fresh machine

## What was seen

On a fresh clone with an empty HOME, `make lane` stopped because the system python3 had no scipy: signoff starts the
benches as `python3`, and only .ci/run built the venv. It also did not build the slice's GDS, which
signoff/tatrec.toml names for the drawn slice. Started from a bare environment (`env -i`), the netlist of
tatrec_retimer then failed as well: xschem exited 10 and the retimer's latch and flop symbols were missing.

## Cause

- The venv was built by .ci/run alone, so a plain `make` ran the benches on the system Python.
- `make lane` and `make model` depended on the netlists only.
- The kit's xschemrc reads `$env(PWD)`, which is unset when make starts from `env -i`. It aborts there, so the
  project's own symbol path is never added. A normal shell sets PWD, which is why CI never showed it.
- The netlist rule checked only the `.subckt` line, and xschem writes a missing symbol as a comment with
  "IS MISSING" and can still exit 0.

## Fix

The Makefile builds build/venv from requirements.txt (rebuilt when that file changes) and puts it first on PATH for
every recipe. `make lane`, `make model`, `make check` and the recorded lane targets build the netlists, the slice's
GDS and the venv first. The netlist rule sets PWD for xschem and fails on "IS MISSING". .ci/run installs the system
packages and runs `make check`. On a fresh clone started with `env -i` and an empty HOME, `make lane` met every row
at tt and `make test` passed.
