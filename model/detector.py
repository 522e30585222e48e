import math

import numpy as np

UP, DN = 1, -1


class PulseWidth:
    """UP/DN pulse width against the edge sampler's input, w(v) = w_full - tau ln(v_full / |v|)."""

    def __init__(self, widths):
        amplitudes = np.array(sorted(widths), dtype=float)
        values = np.array([widths[amplitude] for amplitude in sorted(widths)])
        self.v_full = float(amplitudes[-1])
        if amplitudes.size == 2:
            self.tau_s = float((values[1] - values[0]) / math.log(amplitudes[1] / amplitudes[0]))
            self.w_full_s = float(values[1])
        else:
            self.tau_s, self.w_full_s = (float(value) for value in
                                         np.polyfit(np.log(amplitudes / self.v_full), values, 1))

        # input amplitude at which the width reaches zero
        self.dead_band_v = self.v_full * math.exp(-self.w_full_s / self.tau_s) if self.tau_s > 0 else 0.0

    def width_s(self, v):
        # The pulse ends when the data clock falls, so an input beyond full swing gives no wider pulse.
        v = abs(v)
        if v <= self.dead_band_v or v == 0:
            return 0.0
        if v >= self.v_full:
            return self.w_full_s
        return self.w_full_s - self.tau_s * math.log(self.v_full / v)


def phase_step_per_vote_s(fit, v, direction):
    """Clock shift (s) of one vote at edge sampler input v, a phase advance for UP."""
    fraction = fit.pump_up_frac if direction == UP else fit.pump_dn_frac
    return PulseWidth(fit.pulse_width_s).width_s(v) * fraction
