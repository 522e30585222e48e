# Model: bang-bang limit cycle at the fast corner

## What was seen

`python3 -m model tests/cases/fit_ff.json --ctle-sigma-mv 5.4 --sampler-sigma-mv 5.15` gave a limit cycle of 39.5 ps pp at ff against the 30 ps allowance of the timing budget. The same command gave 26.5 ps at tt and 10.9 ps at ss. These are model figures on the provisional fits, which carry the schematic's pump steps and pulse widths and a synthetic step response.

## Cause

Scratch runs of figures.limit_cycle_s on the ff fit, each changing one field:

| Change (ff, code 57, 25) | Limit cycle (ps pp) |
|---|---|
| none | 39.5 |
| both pump fractions halved | 19.9 |
| detector delay 200 ps instead of 491 ps | 39.9 |
| detector delay 800 ps | 39.8 |
| tt pulse widths (322 and 369 ps) | 31.3 |
| 4000 words instead of 1000 | 39.5 |

The swing scales with the phase step per vote and not with the loop delay, and it does not grow with a longer run. It is the PRBS7 pattern itself: the CTLE output crosses zero later after a long run than after a single bit, so the votes follow the pattern and the clock wanders by about seven votes over each period of 127 bits. At ff one vote moves the clock 5.1 to 6.0 ps, so the swing reaches 40 ps. To stay within 30 ps the step at ff would have to be about 4 ps or less.

## Fix

None in the model. The step at ff comes from the pump fraction and the widest UP/DN pulses of the three corners, while the step at ss is already below the plan's 4 ps (cp_step_ss). A smaller pump unit would take ss further down, which is the spread that doc/notes/clocking-design.md lists among its open points. The limit cycle stays open at 39.5 ps (ff, provisional fit) and must be rerun with the fits that the model bench measures, since the pattern's crossing spread depends on the real step response.

## On the measured fits

With the fits that `make fits` measured on the schematic (record doc/runs/model_fits.txt), the same command with the
measured offset sigmas (`--ctle-sigma-mv 2.52 --sampler-sigma-mv 5.70`) gives 46.2, 23.9 and 55.2 ps pp at tt, ss and
ff. The pump steps are larger than the provisional ones (6.1 ps at tt and 8.1 ps at ff for a 20 mV vote), and the
measured step response spreads the pattern's crossings more than the first-order shape did. The eye width still
leaves 239 ps or more for the 200 ps that the samplers need at every corner once all allowances are taken, so the
miss costs margin, not bits. The allowance stays open as model_limit_cycle until the pump step's spread over the
corners is narrowed.

The model bench of the clean-clone CI run of commit 0b06ff9, whose ring points and pump run load the phases with
capacitors in place of the slices (model-ring-phase-load.md), gives 36.1, 23.4 and 53.2 ps pp at tt, ss and ff.
The pump's share at tt is 3 % smaller there than on the loaded ring, and the limit cycle follows the step per vote.
