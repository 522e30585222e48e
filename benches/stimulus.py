import operator

UI = 400e-12
EDGE = 60e-12
COMMON_MODE = 0.8
SWING = 0.6  # V peak to peak differential into LOAD
SOURCE = 50.0  # ohm per leg
LOAD = 100.0  # ohm differential

LEG_AMPLITUDE = SWING / 4 * (2 * SOURCE + LOAD) / LOAD  # open circuit


def count(value, name):
    try:
        value = operator.index(value)
    except TypeError:
        raise ValueError(f"{name} must be an integer, not {value!r}") from None
    if value < 0:
        raise ValueError(f"{name} must not be negative, got {value}")
    return value


def prbs7(nbits, seed=0x7F):
    nbits = count(nbits, "nbits")
    state = count(seed, "seed")
    if not 0 < state < 128:
        raise ValueError(f"seed must be a nonzero 7-bit value, got {seed!r}")

    # x^7 + x^6 + 1, the feedback bit is both shifted in and sent
    bits = []
    for _ in range(nbits):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def training(nbits):
    nbits = count(nbits, "nbits")
    return [1 if index % 10 < 5 else 0 for index in range(nbits)]


def checked_bits(bits):
    bits = list(bits)
    if not bits:
        raise ValueError("no bits to drive")
    for index, bit in enumerate(bits):
        if isinstance(bit, str) or bit not in (0, 1):
            raise ValueError(f"bit {index} is {bit!r}, not 0 or 1")
    return [int(bit) for bit in bits]


def leg_points(bits, polarity, start=0.0, idle_bits=0, common_mode=COMMON_MODE, parked=False):
    bits = checked_bits(bits)
    idle_bits = count(idle_bits, "idle_bits")
    if polarity not in (1, -1):
        raise ValueError(f"polarity must be 1 or -1, got {polarity!r}")
    if not start >= 0:
        raise ValueError(f"start must not be negative, got {start!r}")

    # the line idles at common mode, or parked at the first bit's level, until the first bit, and each edge starts
    # on its UI boundary
    first = start + idle_bits * UI
    level = common_mode + polarity * LEG_AMPLITUDE * (1 if bits[0] else -1) if parked else common_mode
    points = [(0.0, level)]
    for index, bit in enumerate(bits):
        target = common_mode + polarity * LEG_AMPLITUDE * (1 if bit else -1)
        if target == level:
            continue
        edge = first + index * UI
        if edge > points[-1][0]:
            points.append((edge, level))
        points.append((edge + EDGE, target))
        level = target
    return points


def pwl(points, per_line=4, delay=None):
    """PWL lines of points, shifted by delay (a number or a {parameter} expression) when given."""
    text = [f"{time:.12g} {value:.6g}" for time, value in points]
    lines = ["+ " + "  ".join(text[index:index + per_line]) for index in range(0, len(text), per_line)]
    lines[0] = "+ pwl(" + lines[0][2:]
    lines[-1] += ")" if delay is None else f") td={delay}"
    return lines


def driver_lines(bits, positive, negative, name="tx", start=0.0, idle_bits=0, common_mode=COMMON_MODE, parked=False,
                 delay=None):
    lines = []
    for leg, node, polarity in (("p", positive, 1), ("n", negative, -1)):
        source = f"{name}_{leg}_source"
        lines.append(f"V{name}_{leg} {source} 0")
        lines += pwl(leg_points(bits, polarity, start, idle_bits, common_mode, parked), delay=delay)
        lines.append(f"R{name}_{leg} {source} {node} {SOURCE:g}")
    return lines
