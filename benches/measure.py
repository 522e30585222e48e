from typing import NamedTuple

import numpy as np

UNDECIDED = -1        # bit value of a sample too close to the threshold
WORD_WIDTH = 10       # data0..data9 per clk_word edge
PRBS7_PERIOD = 127


# INPUT CHECKS

def _trace(t, v):
    """Return time (s) and values as float arrays after checking they form one waveform."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and values must be 1-D arrays of one length")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    return t, v


def _check_window(t, t_start, t_stop):
    """Raise unless t_start < t_stop and both lie within the time array."""
    if not t_start < t_stop:
        raise ValueError(f"empty window {t_start:g} to {t_stop:g} s")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s lies outside the data "
                         f"({t[0]:g} to {t[-1]:g} s)")


def _is_number(text):
    """True if text parses as a float."""
    try:
        float(text)
    except ValueError:
        return False
    return True


# WAVEFORM FILES

SCALES = ("time", "v-sweep")   # wrdata's scale of a transient and of a dc sweep

def read_wrdata(path, names):
    """Read ngspice wrdata (time,value pairs or wr_singlescale, wr_vecnames header optional) into (t, {name: v})."""
    names = list(names)
    if not names or len({name.lower() for name in names}) != len(names):
        raise ValueError(f"vector names must be given once each, not {names}")
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    # optional header
    header = None
    if lines and not _is_number(lines[0].split()[0]):
        header = [word.lower() for word in lines.pop(0).split()]
    if len(lines) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    try:
        table = np.loadtxt(lines, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if not np.isfinite(table).all():
        raise ValueError(f"{path}: entry that is not finite")

    # column layout
    count = len(names)
    columns = table.shape[1]
    if columns == 2 * count:
        time = table[:, 0]
        if np.any(table[:, 0::2] != time[:, None]):
            raise ValueError(f"{path}: time columns disagree")
        values = table[:, 1::2]
        scale_columns = list(range(0, columns, 2))
    elif columns == count + 1:
        time = table[:, 0]
        values = table[:, 1:]
        scale_columns = [0]
    else:
        raise ValueError(f"{path}: {columns} columns for {count} vectors")

    # The names are the caller's labels (ph0 for v(xlane.ph0)), so the header is checked
    # for its layout and for a name that turns up in another column.
    if header is not None:
        if len(header) != columns or any(header[k] not in SCALES for k in scale_columns):
            raise ValueError(f"{path}: header {header} does not fit {count} vectors")
        labels = [name.lower() for name in names]
        vectors = [word for k, word in enumerate(header) if k not in scale_columns]
        for label, vector in zip(labels, vectors):
            if vector in labels and vector != label:
                raise ValueError(f"{path}: header puts {vector} where {label} was expected")

    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return time.copy(), {name: values[:, k].copy() for k, name in enumerate(names)}


# EDGES AND FREQUENCY

def crossings(t, v, level, direction):
    """Interpolated times (s) where v crosses level (V), rising for direction +1, falling for -1."""
    t, v = _trace(t, v)
    if direction not in (1, -1):
        raise ValueError(f"direction must be +1 or -1, not {direction}")

    above = v >= level
    if direction > 0:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, settle):
    """Frequency (Hz) from the mean period between rising crossings of level (V) after settle (s)."""
    edges = crossings(t, v, level, 1)
    edges = edges[edges > settle]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings after {settle:g} s, at least 3 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def pulse_count(t, v, level, t_start, t_stop):
    """Number of high pulses of v, counted as rising crossings of level (V) in [t_start, t_stop) (s)."""
    t, v = _trace(t, v)
    _check_window(t, t_start, t_stop)
    edges = crossings(t, v, level, 1)
    return int(np.count_nonzero((edges >= t_start) & (edges < t_stop)))


def pulse_counts(t, v, level, boundaries):
    """Rising crossings of level (V) in each interval [boundaries[k], boundaries[k + 1]) (s)."""
    t, v = _trace(t, v)
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.ndim != 1 or boundaries.size < 2 or np.any(np.diff(boundaries) <= 0):
        raise ValueError("boundaries must be at least two increasing times")
    _check_window(t, boundaries[0], boundaries[-1])
    edges = crossings(t, v, level, 1)
    return np.diff(np.searchsorted(edges, boundaries, side="left"))


def early_pulses(t, pulse, own_clock, neighbour_clock, level, t_start, t_stop):
    """Number of pulses (rising crossings of level (V)) in [t_start, t_stop) (s) that start after a rising edge of
    own_clock and before the first rising edge of neighbour_clock that follows it."""
    t, pulse = _trace(t, pulse)
    _, own_clock = _trace(t, own_clock)
    _, neighbour_clock = _trace(t, neighbour_clock)
    _check_window(t, t_start, t_stop)
    own_edges = crossings(t, own_clock, level, 1)
    neighbour_edges = crossings(t, neighbour_clock, level, 1)
    if not own_edges.size or not neighbour_edges.size:
        raise ValueError(f"a clock never rises through {level:g} V")

    starts = crossings(t, pulse, level, 1)
    starts = starts[(starts >= t_start) & (starts < t_stop)]
    own_index = np.searchsorted(own_edges, starts, side="left") - 1
    if np.any(own_index < 0):
        first = starts[own_index < 0][0]
        raise ValueError(f"pulse at {first:g} s has no rising edge of its own clock before it")

    # Where no neighbour edge follows the own edge inside the data, the next one lies past the pulse.
    own = own_edges[own_index]
    following = np.searchsorted(neighbour_edges, own, side="right")
    padded = np.append(neighbour_edges, np.inf)
    return int(np.count_nonzero(starts < padded[following]))


# BIT DECISIONS

def sample_levels(t, v, times):
    """Values of v (V) at times (s), linearly interpolated."""
    t, v = _trace(t, v)
    times = np.asarray(times, dtype=float)
    if not np.isfinite(times).all():
        raise ValueError("sample time that is not finite")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError(f"sample times {times.min():g} to {times.max():g} s lie outside the data")
    return np.interp(times, t, v)


def digitise(t, v, times, vdd, band=0.1):
    """Bits of a CMOS node at times (s): 1 above vdd / 2, 0 below, UNDECIDED within band * vdd (V) of vdd / 2."""
    if not 0 < band < 0.5:
        raise ValueError("band must lie between 0 and 0.5 of vdd")
    levels = sample_levels(t, v, times)
    threshold = vdd / 2
    bits = np.where(levels > threshold, 1, 0)
    bits[np.abs(levels - threshold) <= band * vdd] = UNDECIDED
    return bits


def words_to_bits(words):
    """Bit stream in time order from retimer words, one row per clk_word edge holding data0..data9."""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != WORD_WIDTH:
        raise ValueError(f"words must have shape (count, {WORD_WIDTH}), not {words.shape}")
    if not np.isin(words, (0, 1, UNDECIDED)).all():
        raise ValueError("word bit other than 0, 1 or UNDECIDED")
    return words.astype(int).reshape(-1)


# BIT ERRORS

class PrbsResult(NamedTuple):
    errors: int
    compared: int
    latency: int          # bits, received[i] lines up with sent[i + latency]
    ambiguous: bool

    @property
    def error_free(self):
        """True only for a clear alignment with no errors."""
        return self.errors == 0 and not self.ambiguous


def compare_prbs(received, sent, max_latency, start=0):
    """Match received[i] (0, 1 or UNDECIDED) to sent[i + latency] for latency 0..max_latency, from received[start]."""
    received = np.asarray(received)
    sent = np.asarray(sent)
    if received.ndim != 1 or sent.ndim != 1:
        raise ValueError("bit streams must be 1-D")
    if not np.isin(received, (0, 1, UNDECIDED)).all():
        raise ValueError("received bit other than 0, 1 or UNDECIDED")
    if not np.isin(sent, (0, 1)).all():
        raise ValueError("sent bit other than 0 or 1")
    if max_latency < 0 or start < 0:
        raise ValueError("max_latency and start must not be negative")

    stop = min(received.size, sent.size - max_latency)
    compared = stop - start
    if compared < PRBS7_PERIOD:
        raise ValueError(f"{max(compared, 0)} bits to compare, a PRBS7 period ({PRBS7_PERIOD}) needed")
    window = received[start:stop]

    # score per latency
    references = [sent[start + latency:stop + latency] for latency in range(max_latency + 1)]
    errors = np.array([np.count_nonzero(window != reference) for reference in references])
    scores = np.array([np.count_nonzero(window == reference) - np.count_nonzero(window == 1 - reference)
                       for reference in references])

    # The latency is picked on |score| so that an inverted stream locks to its true
    # latency and shows every bit wrong, rather than a random latency at half wrong.
    best = int(np.argmax(np.abs(scores)))
    runner_up = max((abs(score) for score, reference in zip(scores, references)
                     if not np.array_equal(reference, references[best])), default=0)

    # Every compared bit counts as wrong when the alignment does not stand clear,
    # because such an alignment proves nothing.
    ambiguous = abs(scores[best]) - runner_up < compared / 2
    count = compared if ambiguous else int(errors[best])
    return PrbsResult(count, compared, best, bool(ambiguous))


# PHASE HOLD

def phase_errors(edge_times, period):
    """Recovered clock edges (s) less an ideal clock of the transmitter's period (s) through the first edge."""
    edges = np.asarray(edge_times, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("clock edges must be a rising 1-D array of at least two times")
    if not period > 0:
        raise ValueError("the period must be positive")
    return edges - edges[0] - period * np.arange(edges.size)


class VoteResponse(NamedTuple):
    latency: float          # from a pulse's rising edge to the word clock edge that shows its step (s)
    drift: float            # phase error gained each word with no vote (s, later positive)
    up_step: float          # advance of the clock per UP pulse (s)
    dn_step: float          # delay of the clock per DN pulse (s)
    residual: float         # rms of what the fit leaves in the word-to-word phase change (s)


def vote_response(edges, period, up_times, dn_times, latencies):
    """Phase step per UP and DN pulse of a running loop, fitted by least squares to the word clock's phase changes.

    The change between word edges k and k + 1 is taken as the drift plus the steps of the pulses that rose in the
    same interval moved earlier by the latency; the latency of the smallest residual among latencies (s) is kept."""
    edges = np.asarray(edges, dtype=float)
    errors = phase_errors(edges, period)
    changes = np.diff(errors)
    up_times, dn_times = np.sort(np.asarray(up_times, float)), np.sort(np.asarray(dn_times, float))
    if changes.size < 4 or not up_times.size or not dn_times.size:
        raise ValueError("the fit needs five word edges and pulses of both kinds")
    best = None
    for latency in latencies:
        bounds = edges - latency
        ups = np.diff(np.searchsorted(up_times, bounds))
        dns = np.diff(np.searchsorted(dn_times, bounds))
        if not ups.any() or not dns.any():
            continue
        matrix = np.column_stack([np.ones_like(changes), -ups, dns])
        solution, *_ = np.linalg.lstsq(matrix, changes, rcond=None)
        residual = float(np.sqrt(np.mean((changes - matrix @ solution) ** 2)))
        if best is None or residual < best.residual:
            best = VoteResponse(float(latency), *map(float, solution), residual)
    if best is None:
        raise ValueError("no latency leaves pulses of both kinds inside the word intervals")
    return best


def phase_hold_start(errors, window, span):
    """First index from which every window of errors spans less than span, or None if the last does not."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.isfinite(errors).all():
        raise ValueError("phase errors must be a 1-D array of numbers")
    if window < 2 or not span > 0:
        raise ValueError("the window must hold two edges and the span must be positive")
    if errors.size < window:
        return None
    windows = np.lib.stride_tricks.sliding_window_view(errors, window)
    held = np.ptp(windows, axis=1) < span
    if not held[-1]:
        return None
    failing = np.flatnonzero(~held)
    return int(failing[-1] + 1) if failing.size else 0


# EYE AND ENERGY

def eye_height(t, v, ui, t0, sent_bits, latency_ui, phases):
    """Best inner eye (V) of v over phases (s) and its phase, bit n sampled at t0 + (n + latency_ui) * ui + phase."""
    phases = np.atleast_1d(np.asarray(phases, dtype=float))
    heights = eye_heights(t, v, ui, t0, sent_bits, latency_ui, phases)
    best = int(np.argmax(heights))
    return float(heights[best]), float(phases[best])


def eye_width(t, v, ui, t0, sent_bits, latency_ui, phases, level=0.0):
    """Width (s) of the run of phases around the best one where the inner eye stays above level.

    The phases must step evenly across exactly one UI, and each open phase counts one step. The run stops at the
    grid's ends, since a phase a UI on samples the next bit, so the grid is best centred on the eye."""
    phases = np.atleast_1d(np.asarray(phases, dtype=float))
    count = phases.size
    step = ui / count if count else 0.0
    if count < 2 or not np.allclose(np.diff(phases), step, rtol=1e-6, atol=0):
        raise ValueError("the phases must step evenly across one UI")
    heights = eye_heights(t, v, ui, t0, sent_bits, latency_ui, phases)
    best = int(np.argmax(heights))
    if heights[best] <= level:
        return 0.0
    open_phases = 1
    for direction in (+1, -1):
        index = best + direction
        while 0 <= index < count and heights[index] > level:
            open_phases += 1
            index += direction
    return open_phases * step


def eye_heights(t, v, ui, t0, sent_bits, latency_ui, phases):
    """Inner eye (V) of v at each of phases (s), bit n sampled at t0 + (n + latency_ui) * ui + phase."""
    t, v = _trace(t, v)
    bits = np.asarray(sent_bits)
    phases = np.atleast_1d(np.asarray(phases, dtype=float))
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise ValueError("sent bits must be a 1-D array of 0 and 1")
    ones = bits == 1
    if ones.all() or not ones.any():
        raise ValueError("the window needs both ones and zeros")
    if not ui > 0 or phases.size == 0:
        raise ValueError("ui must be positive and phases not empty")

    grid = t0 + (np.arange(bits.size) + latency_ui) * ui
    heights = []
    for phase in phases:
        levels = sample_levels(t, v, grid + phase)
        heights.append(levels[ones].min() - levels[~ones].max())
    return np.array(heights)


def energy_per_bit(t, supply_current, vdd, t_start, t_stop, bits):
    """Supply energy per bit (J) over [t_start, t_stop] (s) from ngspice i(vsource) (A, negative when delivering)."""
    t, current = _trace(t, supply_current)
    _check_window(t, t_start, t_stop)
    if not bits > 0:
        raise ValueError("bits must be positive")

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    currents = np.interp(times, t, current)
    charge = np.sum(np.diff(times) * (currents[1:] + currents[:-1]) / 2)
    return -vdd * charge / bits
