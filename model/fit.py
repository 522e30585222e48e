import json
import math
from dataclasses import dataclass, field
from pathlib import Path

SAMPLERS = 10               # data 0..4, then edge 0..4
CODE_STEP_KINDS = ("worst", "fine", "recentre", "segment")
REQUIRED = ("corner", "ring_points", "pump_up_frac", "pump_dn_frac", "pulse_width_s", "detector_delay_s",
            "step_response", "source")
OPTIONAL = ("code_step_s", "sampler_offsets_v", "dac_current_a")
DAC_CODES = {"coarse": 128, "fine": 64}


class FitError(ValueError):
    pass


# FIELD CHECKS

def _number(value, name, low=-math.inf, high=math.inf):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FitError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not (math.isfinite(value) and low < value < high):
        raise FitError(f"{name} = {value!r} lies outside ({low:g}, {high:g})")
    return value


def _code(value, name, top):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
        raise FitError(f"{name} must be an integer from 0 to {top}, not {value!r}")
    return value


def _ring_points(points):
    if not isinstance(points, list) or len(points) < 2:
        raise FitError("ring_points must list at least two [coarse, fine, hz] points")
    checked = []
    for index, point in enumerate(points):
        if not isinstance(point, list) or len(point) != 3:
            raise FitError(f"ring point {index} is {point!r}, not [coarse, fine, hz]")
        coarse = _code(point[0], f"ring point {index} coarse", 127)
        fine = _code(point[1], f"ring point {index} fine", 63)
        checked.append((coarse, fine, _number(point[2], f"ring point {index} frequency", 1e6, 1e10)))
    ordered = sorted(checked, key=lambda point: 16 * point[0] + point[1])
    for lower, higher in zip(ordered, ordered[1:]):
        if 16 * lower[0] + lower[1] < 16 * higher[0] + higher[1] and lower[2] >= higher[2]:
            raise FitError(f"the ring frequency must rise with the code: {list(lower)} then {list(higher)}")
    return checked


def _pulse_widths(widths):
    if not isinstance(widths, dict) or len(widths) < 2:
        raise FitError("pulse_width_s must map at least two input amplitudes (V) to widths (s)")
    table = {}
    for key, width in widths.items():
        try:
            amplitude = float(key)
        except (TypeError, ValueError):
            raise FitError(f"pulse_width_s key {key!r} is not an amplitude in volts") from None
        amplitude = _number(amplitude, "pulse_width_s amplitude", 0, 2)
        table[amplitude] = _number(width, f"pulse width at {key} V", 0, 2e-9)
    amplitudes = sorted(table)
    if any(table[low] > table[high] for low, high in zip(amplitudes, amplitudes[1:])):
        raise FitError(f"pulse widths must not shrink as the input grows: {widths}")
    return table


def _code_step(value):
    if value is None:
        return None
    if not isinstance(value, dict):
        return {"worst": _number(value, "code_step_s", -1e-15, 4e-10)}
    unknown = set(value) - set(CODE_STEP_KINDS)
    if unknown or "worst" not in value:
        raise FitError(f"code_step_s needs 'worst' and may hold {CODE_STEP_KINDS[1:]}, not {sorted(value)}")
    steps = {kind: _number(step, f"code_step_s {kind}", -1e-15, 4e-10) for kind, step in value.items()}
    if any(step > steps["worst"] for step in steps.values()):
        raise FitError(f"code_step_s worst is below one of its kinds: {value}")
    return steps


def _step_response(step):
    if not isinstance(step, dict) or set(step) != {"dt_s", "t0_s", "volts"}:
        raise FitError("step_response must hold exactly dt_s, t0_s and volts")
    dt = _number(step["dt_s"], "step_response dt_s", 0, 1e-10)
    volts = step["volts"]
    if not isinstance(volts, list) or len(volts) < 10:
        raise FitError("step_response volts must be a list of at least ten samples")
    volts = [_number(value, f"step_response sample {index}", -2, 2) for index, value in enumerate(volts)]
    t0 = _number(step["t0_s"], "step_response t0_s", -1e-15, dt * (len(volts) - 1))
    if not volts[-1] > volts[0]:
        raise FitError("the step response must rise from the run of zeros to the run of ones")
    return {"dt_s": dt, "t0_s": t0, "volts": volts}


def _dac_table(table):
    if table is None:
        return None
    if not isinstance(table, dict) or set(table) != set(DAC_CODES):
        raise FitError("dac_current_a must hold exactly coarse (at fine 32) and fine (at coarse 64) current lists")
    checked = {}
    for name, count in DAC_CODES.items():
        values = table[name]
        if not isinstance(values, list) or len(values) != count:
            raise FitError(f"dac_current_a {name} must list {count} currents")
        checked[name] = [_number(value, f"dac_current_a {name} {index}", 0, 0.1) for index, value in enumerate(values)]
    return checked


def _offsets(offsets):
    if not isinstance(offsets, list) or len(offsets) != SAMPLERS:
        raise FitError(f"sampler_offsets_v must list {SAMPLERS} offsets (data 0..4, edge 0..4)")
    return [_number(value, f"sampler offset {index}", -0.2, 0.2) for index, value in enumerate(offsets)]


# FIT

@dataclass(frozen=True)
class BlockFit:
    corner: str
    ring_points: list
    pump_up_frac: float
    pump_dn_frac: float
    pulse_width_s: dict
    detector_delay_s: float
    step_response: dict
    source: str
    code_step_s: dict = None
    sampler_offsets_v: list = field(default_factory=lambda: [0.0] * SAMPLERS)
    dac_current_a: dict = None

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise FitError("a fit must be a JSON object")
        missing = [name for name in REQUIRED if name not in data]
        unknown = [name for name in data if name not in REQUIRED + OPTIONAL]
        if missing or unknown:
            raise FitError(f"fit fields missing {missing}, unknown {unknown}")
        for name in ("corner", "source"):
            if not isinstance(data[name], str) or not data[name].strip():
                raise FitError(f"{name} must be a non-empty string")
        return cls(
            corner=data["corner"],
            ring_points=_ring_points(data["ring_points"]),
            # signed, so that a pump wired backwards reaches the loop model instead of being refused
            pump_up_frac=_number(data["pump_up_frac"], "pump_up_frac", -0.2, 0.2),
            pump_dn_frac=_number(data["pump_dn_frac"], "pump_dn_frac", -0.2, 0.2),
            pulse_width_s=_pulse_widths(data["pulse_width_s"]),
            detector_delay_s=_number(data["detector_delay_s"], "detector_delay_s", 0, 2e-9),
            step_response=_step_response(data["step_response"]),
            source=data["source"],
            code_step_s=_code_step(data.get("code_step_s")),
            sampler_offsets_v=_offsets(data.get("sampler_offsets_v", [0.0] * SAMPLERS)),
            dac_current_a=_dac_table(data.get("dac_current_a")),
        )

    @classmethod
    def from_json(cls, path):
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise FitError(f"cannot read fit {path}: {error}") from None
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise FitError(f"{path}: {error}") from None
        return cls.from_dict(data)

    def to_dict(self):
        return {
            "corner": self.corner,
            "source": self.source,
            "ring_points": [list(point) for point in self.ring_points],
            "pump_up_frac": self.pump_up_frac,
            "pump_dn_frac": self.pump_dn_frac,
            "pulse_width_s": {f"{amplitude:g}": width for amplitude, width in sorted(self.pulse_width_s.items())},
            "detector_delay_s": self.detector_delay_s,
            "code_step_s": self.code_step_s,
            "sampler_offsets_v": list(self.sampler_offsets_v),
            "dac_current_a": self.dac_current_a,
            "step_response": dict(self.step_response),
        }
