import argparse
import sys

from model import figures
from model.budget import timing_budget, voltage_budget
from model.detector import DN, UP, PulseWidth, phase_step_per_vote_s
from model.fit import BlockFit, FitError
from model.jitter import fixed_code_tolerance
from model.loop import prbs7
from model.pulse import PulseResponse
from model.ring import RingFit


def arguments():
    parser = argparse.ArgumentParser(prog="python3 -m model", description="Model figures of one corner's fit.")
    parser.add_argument("fit", help="BlockFit JSON")
    parser.add_argument("--ctle-sigma-mv", type=float, help="CTLE output offset sigma, for the voltage budget")
    parser.add_argument("--sampler-sigma-mv", type=float, help="sampler offset sigma, for the voltage budget")
    return parser.parse_args()


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def main():
    options = arguments()
    fit = BlockFit.from_json(options.fit)
    pulse = PulseResponse(fit.step_response)
    ring = RingFit.of(fit)
    code = ring.code_for(figures.TARGET_HZ)

    values = figures.summary(fit, code)
    report("ring_coarse", code[0])
    report("ring_fine", code[1])
    for k, value in enumerate(pulse.cursors().pre_v[:2], 1):
        report(f"pre_cursor_{k}_mv", value * 1e3)
    for k, value in enumerate(pulse.cursors().post_v[:4], 1):
        report(f"post_cursor_{k}_mv", value * 1e3)
    for name, value in values.items():
        report(name, value)
    tolerance = fixed_code_tolerance(fit, code)
    report("jtol_fixed_codes_uipp", tolerance.uipp)
    report("jtol_fixed_codes_failure_found", int(tolerance.bounded))
    bits = prbs7(127)
    prbs_eye = pulse.pattern_eye(bits)
    worst_eye = pulse.worst_case_eye()
    prbs_width = values["prbs7_eye_width_ps"] * 1e-12
    limit_cycle = values["limit_cycle_ps"] * 1e-12

    # BUDGETS
    timing = timing_budget(prbs_width, limit_cycle)
    report("eye_width_margin_ps", timing.margin_s * 1e12)
    report("timing_left_ps", timing.left_s * 1e12)
    if options.ctle_sigma_mv is not None and options.sampler_sigma_mv is not None:
        for name, eye in (("prbs7", prbs_eye), ("worst_case", worst_eye)):
            budget = voltage_budget(eye.height_v, options.ctle_sigma_mv / 1e3, options.sampler_sigma_mv / 1e3)
            report(f"{name}_left_to_resolve_mv", budget.left_v * 1e3)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
