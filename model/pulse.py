from typing import NamedTuple

import numpy as np
from scipy.interpolate import PchipInterpolator

from model.fit import FitError

UI = 400e-12
FINE_STEP = 0.5e-12
SETTLED = 1e-4              # of the swing, beyond which the step counts as settled
LANE_PHASES = 40


class Cursors(NamedTuple):
    main_v: float
    pre_v: list             # nearest first
    post_v: list            # nearest first
    time_s: float           # main cursor, after the transmitter's step


class Eye(NamedTuple):
    height_v: float
    time_s: float           # sampling instant, after the transmitter's edge of the bit


def eye_error_pct(model_eye, transistor_eye):
    if not transistor_eye > 0:
        raise ValueError(f"the transistor eye must be open to compare against, not {transistor_eye!r}")
    return abs(model_eye - transistor_eye) / transistor_eye * 100


class PulseResponse:
    """Pulse response p(x) = (s(x) - s(x - UI)) / 2 about the midpoint, from the step response s."""

    def __init__(self, step_response, ui_s=UI):
        dt, t0 = step_response["dt_s"], step_response["t0_s"]
        volts = np.asarray(step_response["volts"], dtype=float)
        times = np.arange(volts.size) * dt - t0
        before = volts[times < 0]
        self.v0 = float(before.mean()) if before.size else float(volts[0])
        self.v1 = float(volts[-1])
        self.swing = self.v1 - self.v0
        self.v_mid = (self.v0 + self.v1) / 2
        self.ui_s = ui_s
        if not self.swing > 0:
            raise FitError(f"the step response must rise: {self.v0:.4f} V before the step, {self.v1:.4f} V at the end")
        if times[-1] < 2 * ui_s:
            raise FitError("the step response must run at least two UI past the step")

        # rise g(x) = s(x) - v0 on a fine grid, zero at the step
        after = times > FINE_STEP / 2
        x_record = np.concatenate(([0.0], times[after]))
        g_record = np.concatenate(([0.0], volts[after] - self.v0))
        grid = np.arange(0.0, x_record[-1], FINE_STEP)
        rise = PchipInterpolator(x_record, g_record)(grid)

        # The tail is cut where the step has settled, which keeps the loop model's sums short.
        unsettled = np.flatnonzero(np.abs(rise - self.swing) > SETTLED * self.swing)
        end = unsettled[-1] + 2 if unsettled.size else 2
        self.rise = np.append(rise[:end], self.swing)
        self.memory_s = (self.rise.size - 1) * FINE_STEP
        self.crossing_s = float(np.interp(self.swing / 2, np.maximum.accumulate(self.rise),
                                          np.arange(self.rise.size) * FINE_STEP))

    # RISE AND PULSE

    def step_rise(self, x):
        """s(x) - v0 for x after the transmitter's step (s)."""
        position = np.clip(np.asarray(x, dtype=float) / FINE_STEP, 0.0, self.rise.size - 1.0)
        index = np.minimum(position.astype(int), self.rise.size - 2)
        return self.rise[index] + (position - index) * (self.rise[index + 1] - self.rise[index])

    def pulse(self, x):
        return (self.step_rise(x) - self.step_rise(np.asarray(x) - self.ui_s)) / 2

    def cursor_values(self, x):
        """Samples p(x + k UI) over the pulse's support, and the index of x itself."""
        first = min(0, -int(np.floor(x / self.ui_s)))
        last = max(0, int(np.ceil((self.memory_s + self.ui_s - x) / self.ui_s)))
        return self.pulse(x + np.arange(first, last + 1) * self.ui_s), -first

    # SUPERPOSITION

    def waveform(self, bits, times, t_start):
        """v(t) = v_mid + sum over n of (b_n - 1/2) 2 p(t - t_start - n UI), the line idle outside the bits."""
        bits = np.asarray(bits, dtype=float)
        times = np.asarray(times, dtype=float)
        order = np.argsort(times, kind="stable")
        ordered = times[order]
        values = np.full(times.size, self.v_mid)
        span = self.memory_s + self.ui_s
        for n, bit in enumerate(bits):
            edge = t_start + n * self.ui_s
            low, high = np.searchsorted(ordered, [edge, edge + span])
            values[order[low:high]] += (2 * bit - 1) * self.pulse(ordered[low:high] - edge)
        return values

    # EYES

    def worst_case_eye_at(self, x):
        """Peak-distortion eye (V pp) when sampling x after the bit's edge: main cursor less every |ISI| term."""
        values, main = self.cursor_values(x)
        return 2 * (2 * values[main] - np.abs(values).sum())

    def pattern_eye_at(self, bits, x):
        """Inner eye (V pp) of a repeating pattern sampled x after each bit's edge."""
        bits = np.asarray(bits, dtype=float)
        values, main = self.cursor_values(x)
        symbols = 2 * bits - 1
        levels = self.v_mid + sum(value * np.roll(symbols, k - main) for k, value in enumerate(values))
        ones = bits == 1
        if ones.all() or not ones.any():
            raise ValueError("the pattern needs both ones and zeros")
        return float(levels[ones].min() - levels[~ones].max())

    def best_eye(self, eye_at, phases=LANE_PHASES):
        """Best of eye_at over phases spread across the UI around the pulse peak."""
        peak = self.peak_s
        candidates = peak - self.ui_s / 2 + np.arange(phases) * self.ui_s / phases
        heights = [eye_at(x) for x in candidates]
        best = int(np.argmax(heights))
        return Eye(float(heights[best]), float(candidates[best]))

    def worst_case_eye(self, phases=LANE_PHASES):
        return self.best_eye(self.worst_case_eye_at, phases)

    def pattern_eye(self, bits, phases=LANE_PHASES):
        return self.best_eye(lambda x: self.pattern_eye_at(bits, x), phases)

    def eye_width_s(self, eye_at, centre_s, level_v=0.0, step_s=1e-12):
        """Width of the span around centre_s (s) where eye_at stays above level_v."""
        if not eye_at(centre_s) > level_v:
            return 0.0
        edges = []
        for direction in (-1, 1):
            offset = 0.0
            while offset < self.ui_s and eye_at(centre_s + direction * (offset + step_s)) > level_v:
                offset += step_s
            edges.append(offset)
        return sum(edges)

    @property
    def peak_s(self):
        grid = np.arange(0.0, self.memory_s + self.ui_s, FINE_STEP)
        return float(grid[np.argmax(self.pulse(grid))])

    def cursors(self, x=None):
        """Main, pre- and post-cursors at x (s after the step), by default at the best peak-distortion phase."""
        if x is None:
            x = self.worst_case_eye().time_s
        values, main = self.cursor_values(x)
        return Cursors(float(values[main]), [float(v) for v in values[main - 1::-1]] if main else [],
                       [float(v) for v in values[main + 1:]], float(x))
