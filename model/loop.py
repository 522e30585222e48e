import bisect
import math
import operator
from typing import NamedTuple

import numpy as np

from model.detector import PulseWidth
from model.fit import BlockFit, FitError
from model.pulse import FINE_STEP, UI, PulseResponse
from model.ring import COARSE_UNITS, RingFit, dac_units

__all__ = ["BlockFit", "FitError", "Link", "Transmitter", "Word", "prbs7", "training"]

PHASES = 10                 # ring phases, 200 ps apart at 500 MHz
SLICES = 5
EVENTS = 2 * PHASES         # sampler clocks in one word
DATA_OFFSET = [(event % PHASES) >> 1 for event in range(EVENTS)]
EDGE_OFFSET = [SLICES + ((event % PHASES) >> 1) for event in range(EVENTS)]
STEPS = np.arange(EVENTS)
BLOCK_BITS = 128            # transmitter bits generated at a time
TRIM_EDGES = 4096


def prbs7(count, seed=0x7F):
    """x^7 + x^6 + 1, the same sequence as the lane bench's stimulus."""
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def training(count):
    return [1 if index % 10 < 5 else 0 for index in range(count)]


class Transmitter:
    """Far-end bit clock and pattern; an idle transmitter holds the line at its midpoint."""

    def __init__(self, pattern="training", ppm=0.0, sj_uipp=0.0, sj_hz=1e6, phase_ui=0.0, random_jitter_s=0.0,
                 seed=1):
        if isinstance(pattern, str):
            if pattern == "training":
                levels = training(10)
            elif pattern == "prbs7":
                levels = prbs7(127)
            elif pattern == "idle":
                levels = [0.5]
            else:
                raise ValueError(f"unknown pattern {pattern!r}")
        else:
            levels = list(pattern)
            if not levels or any(isinstance(bit, bool) or bit not in (0, 1) for bit in levels):
                raise ValueError("an explicit pattern must be a non-empty list of 0 and 1")
        for name, value in (("ppm", ppm), ("sj_uipp", sj_uipp), ("sj_hz", sj_hz), ("phase_ui", phase_ui),
                            ("random_jitter_s", random_jitter_s)):
            if not math.isfinite(value):
                raise ValueError(f"{name} must be finite, not {value!r}")
        if abs(ppm) >= 1e5 or sj_uipp < 0 or sj_hz <= 0 or random_jitter_s < 0:
            raise ValueError("ppm, SJ or random jitter out of range")
        self.pattern = pattern if isinstance(pattern, str) else "bits"
        self.levels = np.array(levels, dtype=float)
        self.ppm = ppm
        self.sj_uipp = sj_uipp
        self.sj_hz = sj_hz
        self.phase_ui = phase_ui
        self.random_jitter_s = random_jitter_s
        self.seed = seed
        self.ui_s = UI / (1 + ppm * 1e-6)
        self.checked = self.pattern not in ("training", "idle")

    def level(self, n):
        return self.levels[n % self.levels.size]

    def sj_s(self, n):
        """Sinusoidal displacement of bit n's edge."""
        return self.sj_uipp / 2 * self.ui_s * np.sin(2 * np.pi * self.sj_hz * self.ui_s * np.asarray(n))


class Word(NamedTuple):
    data: int
    edge: int
    period_s: float
    up: int                 # pump pulses in the two ring cycles run
    dn: int
    phase_errors_s: tuple   # per data sample of those cycles, nan where no bit was hit


class Link:
    """The lane around the controller: line, samplers, detector, pump, ring and retimer, one sampler clock at a time."""

    def __init__(self, fit, transmitter, seed=1, sampler_noise_v=0.0):
        self.fit = fit
        self.ring = RingFit.of(fit)
        self.pulse = PulseResponse(fit.step_response)
        self.width = PulseWidth(fit.pulse_width_s)
        self.offsets = list(fit.sampler_offsets_v)
        self.sampler_noise_v = sampler_noise_v
        self._noise = np.random.default_rng(seed)

        # line response tables
        self._rise = self.pulse.rise
        self._rise_step = np.diff(self.pulse.rise)
        self._top = self.pulse.rise.size - 1
        self._v0, self._swing = self.pulse.v0, self.pulse.swing
        self._memory = self.pulse.memory_s
        self._crossing = self.pulse.crossing_s

        # counters
        self.time_s = 0.0
        self.slips = 0
        self.bit_errors = 0
        self.bits_checked = 0
        self.phase_error_s = math.nan
        self.up_votes = 0
        self.dn_votes = 0

        # ring, detector and retimer state
        self._pending = []          # (time, clock advance) of pump pulses and code steps still to act
        self._codes = None
        self._held_data = [0] * SLICES
        self._held_edge = [0] * SLICES
        self._waiting_vote = None   # slice 4 waits for data 0 of the next cycle
        self._last_hit = None

        # line history, transitions only
        self._edges = np.empty(0)
        self._deltas = np.empty(0)
        self._after = np.empty(0)
        self._base_level = 0.5
        self._transmitter = None
        self.transmitter = transmitter

    # TRANSMITTER

    @property
    def transmitter(self):
        return self._transmitter

    @transmitter.setter
    def transmitter(self, transmitter):
        if not isinstance(transmitter, Transmitter):
            raise TypeError("the link needs a Transmitter")
        old = self._transmitter
        if old is None:
            # The pattern has run long before time zero, so the line holds no start-up transient.
            origin = transmitter.phase_ui * transmitter.ui_s
            first = -int(math.ceil((self._memory + origin) / transmitter.ui_s)) - 2
            self._base_level = transmitter.level(first - 1)
            self._first_checked = None
        else:
            # The new bit clock continues from the old one's next boundary, shifted by phase_ui.
            boundary_bit = math.ceil((self.time_s - self._origin) / old.ui_s)
            boundary = self._origin + boundary_bit * old.ui_s + float(old.sj_s(boundary_bit))
            keep = np.searchsorted(self._edges, boundary)
            self._edges, self._deltas, self._after = self._edges[:keep], self._deltas[:keep], self._after[:keep]
            origin = boundary + transmitter.phase_ui * transmitter.ui_s
            first = int(math.ceil((boundary - origin) / transmitter.ui_s - 1e-9))
            self._first_checked = first
        self._transmitter = transmitter
        self._levels = transmitter.levels.tolist()
        self._origin = origin
        self._next_bit = first
        self._generated_until = -math.inf
        self._jitter = np.random.default_rng(transmitter.seed)
        self._last_hit = None

    def _line_level(self):
        return self._after[-1] if self._after.size else self._base_level

    def _extend(self, until):
        """Generate transmitter edges up to time until (s)."""
        tx = self._transmitter
        while self._generated_until < until:
            n = np.arange(self._next_bit, self._next_bit + BLOCK_BITS)
            times = self._origin + n * tx.ui_s
            if tx.sj_uipp:
                times = times + tx.sj_s(n)
            if tx.random_jitter_s:
                times = times + self._jitter.normal(0.0, tx.random_jitter_s, n.size)
            levels = tx.levels[n % tx.levels.size]
            deltas = np.diff(np.concatenate(([self._line_level()], levels)))
            moving = deltas != 0
            self._edges = np.concatenate((self._edges, times[moving]))
            self._deltas = np.concatenate((self._deltas, deltas[moving]))
            self._after = np.concatenate((self._after, levels[moving]))
            self._next_bit += BLOCK_BITS
            self._generated_until = self._origin + (self._next_bit - 1) * tx.ui_s - tx.sj_uipp * tx.ui_s

        # drop edges the line has forgotten
        if self._edges.size > TRIM_EDGES:
            drop = np.searchsorted(self._edges, self.time_s - self._memory - 20 * UI)
            if drop:
                self._base_level = self._after[drop - 1]
                self._edges, self._deltas, self._after = self._edges[drop:], self._deltas[drop:], self._after[drop:]

    def _line_v(self, times):
        """CTLE output (V, differential) and its slope (V/s) at times (s), by superposition of the step response."""
        times = np.asarray(times, dtype=float)
        earliest, latest = float(times.min()), float(times.max())
        self._extend(latest)
        low = int(self._edges.searchsorted(earliest - self._memory))
        high = int(self._edges.searchsorted(latest, side="right"))
        level = self._after[low - 1] if low else self._base_level
        position = np.subtract.outer(times, self._edges[low:high])
        position *= 1 / FINE_STEP
        np.maximum(position, 0.0, out=position)
        np.minimum(position, self._top - 1e-9, out=position)
        index = position.astype(np.intp)
        step = self._rise_step[index]
        rise = self._rise[index] + (position - index) * step
        deltas = self._deltas[low:high]
        return self._v0 + self._swing * level + rise @ deltas, (step @ deltas) * (1 / FINE_STEP)

    # RING

    def _code_step_s(self, old, new):
        """Clock advance (s) of a running code change, taken in the direction of the current change."""
        steps = self.fit.code_step_s
        if steps is None or old == new:
            return 0.0
        if old[0] == new[0]:
            kind = "fine"
        elif old[0] // COARSE_UNITS != new[0] // COARSE_UNITS:
            kind = "segment"
        else:
            kind = "recentre"
        size = steps.get(kind, steps["worst"])
        change = dac_units(*new) - dac_units(*old) or new[0] - old[0]
        return math.copysign(size, change)

    # WORD

    def word(self, coarse, fine, cp_en):
        coarse, fine = operator.index(coarse), operator.index(fine)
        period = 1 / self.ring.hz(coarse, fine)
        step = period / PHASES
        codes = (coarse, fine)
        if self._codes is not None and codes != self._codes:
            advance = self._code_step_s(self._codes, codes)
            if advance:
                bisect.insort(self._pending, (self.time_s, advance))
        self._codes = codes
        pending = self._pending
        fit = self.fit

        # The voltages are taken at the times expected before this word's own votes, then corrected
        # by the slope. A vote moves the later samples by a few ps, well inside the line's rise time.
        start = self.time_s
        expected = start + STEPS * step
        for when, advance in pending:
            expected[expected > when] -= advance
        volts, slopes = self._line_v(expected)
        volts, slopes, expected = volts.tolist(), slopes.tolist(), expected.tolist()
        if self.sampler_noise_v:
            noise = self._noise.normal(0.0, self.sampler_noise_v, EVENTS).tolist()
        else:
            noise = [0.0] * EVENTS

        tx = self._transmitter
        hits = tx.pattern != "idle"
        checked = tx.checked
        levels = self._levels
        ui = tx.ui_s
        origin = self._crossing + self._origin
        first_checked = -math.inf if self._first_checked is None else self._first_checked
        last_hit = self._last_hit
        slips = errors_counted = bits_checked = 0
        phase_error = self.phase_error_s
        offsets = self.offsets
        data, edge = [0] * EVENTS, [0] * EVENTS
        errors = [math.nan] * EVENTS
        up = dn = 0
        waiting = self._waiting_vote
        width = self.width.width_s
        delay = fit.detector_delay_s
        up_frac, dn_frac = fit.pump_up_frac, fit.pump_dn_frac
        time = start
        for event in range(EVENTS):
            if event:
                time += step
                while pending and pending[0][0] <= time:
                    time -= pending.pop(0)[1]
            v = volts[event] + slopes[event] * (time - expected[event]) + noise[event]

            if event & 1:
                overdrive = v + offsets[EDGE_OFFSET[event]]
                sample = 1 if overdrive > 0 else 0
                edge[event] = sample
                waiting = (time, sample, overdrive, data[event - 1])
                continue

            sample = 1 if v + offsets[DATA_OFFSET[event]] > 0 else 0
            data[event] = sample

            # vote of the slice before, now that its next data sample is known
            if waiting is not None:
                edge_time, edge_sample, overdrive, previous = waiting
                waiting = None
                if previous != sample:
                    pulse = width(overdrive)
                    if pulse > 0:
                        if edge_sample == sample:
                            up += 1
                            advance = pulse * up_frac
                        else:
                            dn += 1
                            advance = -pulse * dn_frac
                        if cp_en:
                            bisect.insort(pending, (max(edge_time + delay, time), advance))

            # which transmitted bit this sample hit
            if hits:
                offset = time - origin
                n = math.floor(offset / ui)
                if tx.sj_uipp:
                    offset -= float(tx.sj_s(n))
                    n = math.floor(offset / ui)
                if n >= first_checked:
                    phase_error = offset - (n + 0.5) * ui
                    errors[event] = phase_error
                    if last_hit is not None:
                        slips += abs(n - last_hit - 1)
                    last_hit = n
                    if checked:
                        bits_checked += 1
                        if sample != levels[n % len(levels)]:
                            errors_counted += 1

        # next clk_word edge
        time += step
        while pending and pending[0][0] <= time:
            time -= pending.pop(0)[1]
        self._waiting_vote = waiting
        self._last_hit = last_hit
        self.time_s = time
        self.phase_error_s = phase_error
        self.slips += slips
        self.bit_errors += errors_counted
        self.bits_checked += bits_checked
        self.up_votes += up
        self.dn_votes += dn

        # Retimer: the word after ph0 of cycle m + 2 holds cycle m - 1 in bits 0 to 4 and cycle m in 5 to 9.
        first_data, first_edge = data[0:PHASES:2], edge[1:PHASES:2]
        word_data = self._held_data + first_data
        word_edge = self._held_edge + first_edge
        self._held_data, self._held_edge = data[PHASES::2], edge[PHASES + 1::2]
        return Word(_pack(word_data), _pack(word_edge), time - start, up, dn, tuple(errors[0::2]))

    def reset_counts(self):
        self.slips = self.bit_errors = self.bits_checked = self.up_votes = self.dn_votes = 0


WEIGHTS = [1 << k for k in range(PHASES)]


def _pack(bits):
    return sum(map(operator.mul, bits, WEIGHTS))
