import numpy as np
from scipy.interpolate import PchipInterpolator

from model.fit import FitError

UNIT_OFFSET = 768           # always-on DAC units
COARSE_UNITS = 16
FINE_TOP, COARSE_TOP = 63, 127
UNITS_LOW = UNIT_OFFSET
UNITS_HIGH = UNIT_OFFSET + COARSE_UNITS * COARSE_TOP + FINE_TOP


def dac_units(coarse, fine):
    if not (0 <= coarse <= COARSE_TOP and 0 <= fine <= FINE_TOP):
        raise ValueError(f"code ({coarse}, {fine}) lies outside 0..{COARSE_TOP}, 0..{FINE_TOP}")
    return UNIT_OFFSET + COARSE_UNITS * coarse + fine


def code_of_units(units):
    """The code nearest a DAC unit count, with the fine code kept near mid-range."""
    steps = int(round(units)) - UNIT_OFFSET
    coarse = max(0, min(COARSE_TOP, int(round((steps - 32) / COARSE_UNITS))))
    fine = max(0, min(FINE_TOP, steps - COARSE_UNITS * coarse))
    return coarse, fine


class DacTable:
    """DAC units of every code from the measured output current, coarse codes at fine 32 and fine codes at coarse 64.

    A unit is the current at (64, 32) over its nominal unit count, so a perfect DAC gives the nominal units."""

    FINE_AT = 32

    def __init__(self, currents):
        self.coarse = np.asarray(currents["coarse"], dtype=float)
        self.fine = np.asarray(currents["fine"], dtype=float)
        self.unit = self.coarse[64] / dac_units(64, self.FINE_AT)

    def units(self, coarse, fine):
        dac_units(coarse, fine)
        return float((self.coarse[coarse] + self.fine[fine] - self.fine[self.FINE_AT]) / self.unit)


class RingFit:
    """Loaded ring frequency against DAC units, f = u / (a + b u) with the measured residual interpolated.

    With a measured DAC table the units of a code are its measured current, else the nominal count."""

    @classmethod
    def of(cls, fit):
        return cls(fit.ring_points, fit.dac_current_a)

    def __init__(self, ring_points, dac_current_a=None):
        self.table = DacTable(dac_current_a) if dac_current_a is not None else None
        by_units = {}
        for coarse, fine, hz in ring_points:
            by_units.setdefault(self.units(coarse, fine), []).append(hz)
        units = np.array(sorted(by_units), dtype=float)
        hz = np.array([np.mean(by_units[u]) for u in sorted(by_units)])
        if units.size < 2:
            raise FitError("the ring points hold fewer than two distinct DAC unit counts")
        if np.any(np.diff(hz) <= 0):
            raise FitError("the ring frequency must rise with the DAC units at every measured point")

        # 1 / f = a / u + b, weighted for relative error
        matrix = np.column_stack([1 / units, np.ones_like(units)]) * hz[:, None]
        (self.a, self.b), *_ = np.linalg.lstsq(matrix, np.ones_like(units), rcond=None)
        ends = np.array([UNITS_LOW, UNITS_HIGH, units[0], units[-1]])
        if self.a <= 0 or np.any(self.a + self.b * ends <= 0):
            raise FitError(f"the ring points do not fit f = u / (a + b u): a = {self.a:g}, b = {self.b:g}")

        # The residual is interpolated against the fitted frequency rather than the units, so the
        # curve stays monotonic between measured points whatever the residual does.
        self.point_units = units
        self.measured_hz = hz
        self._curve = PchipInterpolator(self.base_hz(units), hz)
        self._low_ratio = hz[0] / self.base_hz(units[0])
        self._high_ratio = hz[-1] / self.base_hz(units[-1])
        self._cache = {}

    def units(self, coarse, fine):
        return self.table.units(coarse, fine) if self.table else float(dac_units(coarse, fine))

    def base_hz(self, units):
        units = np.asarray(units, dtype=float)
        return units / (self.a + self.b * units)

    def hz_at_units(self, units):
        units = np.asarray(units, dtype=float)
        base = self.base_hz(units)
        inside = np.clip(base, self.base_hz(self.point_units[0]), self.base_hz(self.point_units[-1]))
        result = self._curve(inside)
        result = np.where(units < self.point_units[0], base * self._low_ratio, result)
        result = np.where(units > self.point_units[-1], base * self._high_ratio, result)
        return result if result.ndim else float(result)

    def hz(self, coarse, fine):
        value = self._cache.get((coarse, fine))
        if value is None:
            value = self._cache[(coarse, fine)] = self.hz_at_units(self.units(coarse, fine))
        return value

    def fine_lsb_hz(self, coarse, fine):
        """Frequency step of one fine unit at this code, from the local slope."""
        units = self.units(coarse, fine)
        if self.table:
            low, high = max(fine - 1, 0), min(fine + 1, FINE_TOP)
            step = (self.units(coarse, high) - self.units(coarse, low)) / (high - low)
        else:
            step = 1.0
        return float(self.hz_at_units(units + step / 2) - self.hz_at_units(units - step / 2))

    def units_for(self, hz):
        """DAC units (not rounded) at which the ring runs at hz."""
        low, high = float(UNITS_LOW), float(UNITS_HIGH)
        if not self.hz_at_units(low) <= hz <= self.hz_at_units(high):
            raise ValueError(f"{hz / 1e6:.1f} MHz lies outside the ring's range "
                             f"{self.hz_at_units(low) / 1e6:.1f} to {self.hz_at_units(high) / 1e6:.1f} MHz")
        for _ in range(60):
            middle = (low + high) / 2
            if self.hz_at_units(middle) < hz:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def code_for(self, hz):
        units = self.units_for(hz)
        if not self.table:
            return code_of_units(units)
        codes = [(coarse, fine) for coarse in range(COARSE_TOP + 1) for fine in range(8, 57)]
        # Codes within half a unit of each other count as equal, and then the fine code nearest mid-range wins.
        return min(codes, key=lambda code: (round(abs(self.units(*code) - units) * 2), abs(code[1] - 32)))
