import math
from typing import NamedTuple

SIGMAS = 3
EYE_WIDTH_NEEDED_S = 200e-12
PHASE_SPACING_S = 10e-12    # either way, ring and buffers
APERTURE_S = 30e-12
LIMIT_CYCLE_ALLOWANCE_S = 30e-12


class VoltageBudget(NamedTuple):
    half_eye_v: float
    offsets_v: float        # root sum of the 3 sigma CTLE and sampler offsets
    left_v: float


class TimingBudget(NamedTuple):
    eye_width_s: float
    margin_s: float         # against the 200 ps needed at the CTLE output
    allowances_s: float     # phase spacing both ways, aperture and limit cycle
    left_s: float           # eye width less the allowances


def voltage_budget(eye_v, ctle_offset_sigma_v, sampler_offset_sigma_v):
    """What is left to resolve on each side of the eye after the root-sum offsets."""
    if not math.isfinite(eye_v) or not (ctle_offset_sigma_v >= 0 and sampler_offset_sigma_v >= 0):
        raise ValueError("the eye must be a number and the offset sigmas must not be negative")
    offsets = math.hypot(SIGMAS * ctle_offset_sigma_v, SIGMAS * sampler_offset_sigma_v)
    return VoltageBudget(eye_v / 2, offsets, eye_v / 2 - offsets)


def timing_budget(eye_width_s, limit_cycle_s=LIMIT_CYCLE_ALLOWANCE_S):
    allowances = 2 * PHASE_SPACING_S + APERTURE_S + limit_cycle_s
    return TimingBudget(eye_width_s, eye_width_s - EYE_WIDTH_NEEDED_S, allowances, eye_width_s - allowances)
