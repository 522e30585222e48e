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
    ring = RingFit(fit.ring_points)
    code = ring.code_for(figures.TARGET_HZ)

    # PULSE RESPONSE AND EYES
    cursors = pulse.cursors()
    report("main_cursor_mv", cursors.main_v * 1e3)
    for k, value in enumerate(cursors.pre_v[:2], 1):
        report(f"pre_cursor_{k}_mv", value * 1e3)
    for k, value in enumerate(cursors.post_v[:4], 1):
        report(f"post_cursor_{k}_mv", value * 1e3)
    bits = prbs7(127)
    prbs_eye = pulse.pattern_eye(bits)
    worst_eye = pulse.worst_case_eye()
    report("prbs7_eye_mv", prbs_eye.height_v * 1e3)
    report("worst_case_eye_mv", worst_eye.height_v * 1e3)
    prbs_width = pulse.eye_width_s(lambda x: pulse.pattern_eye_at(bits, x), prbs_eye.time_s)
    worst_width = pulse.eye_width_s(pulse.worst_case_eye_at, worst_eye.time_s)
    report("prbs7_eye_width_ps", prbs_width * 1e12)
    report("worst_case_eye_width_ps", worst_width * 1e12)

    # LOOP
    width = PulseWidth(fit.pulse_width_s)
    report("ring_coarse", code[0])
    report("ring_fine", code[1])
    report("ring_error_pct", (ring.hz(*code) / figures.TARGET_HZ - 1) * 100)
    report("fine_lsb_pct", ring.fine_lsb_hz(*code) / ring.hz(*code) * 100)
    report("dead_band_mv", width.dead_band_v * 1e3)
    for amplitude, label in ((0.02, "20mv"), (width.v_full, "full")):
        report(f"phase_step_up_{label}_ps", phase_step_per_vote_s(fit, amplitude, UP) * 1e12)
        report(f"phase_step_dn_{label}_ps", phase_step_per_vote_s(fit, amplitude, DN) * 1e12)
    limit = figures.integrator_limit(figures.delay_cycles())
    for state, votes in figures.VOTES_PER_STEP.items():
        report(f"integral_gain_{state}", figures.integral_gain_per_cycle(fit, code, votes))
    report("integral_gain_limit", limit)
    hold = figures.hold_range(fit, code)
    report("hold_fast_pct", hold.fast * 100)
    report("hold_slow_pct", hold.slow * 100)
    report("pull_in_bits", figures.pull_in_bits(fit, code))
    limit_cycle = figures.limit_cycle_s(fit, code)
    report("limit_cycle_ps", limit_cycle * 1e12)
    tolerance = fixed_code_tolerance(fit, code)
    report("jtol_fixed_codes_uipp", tolerance.uipp)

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
