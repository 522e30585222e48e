import math

import numpy as np
import pytest

from model.detector import DN, UP, PulseWidth, phase_step_per_vote_s
from model.fit import BlockFit, FitError
from model.ring import UNITS_HIGH, UNITS_LOW, DacTable, RingFit, code_of_units, dac_units

A, B = 1.8e-6, 6.0e-10      # f = u / (a + b u)


def law(units):
    return units / (A + B * units)


# RING

def test_dac_units():
    assert dac_units(0, 0) == 768
    assert dac_units(64, 32) == 1824
    assert dac_units(127, 63) == 2863
    with pytest.raises(ValueError):
        dac_units(128, 0)
    assert code_of_units(dac_units(66, 28)) == (66, 28)
    assert code_of_units(dac_units(65, 8)) == (64, 24)


def test_ring_law_recovered():
    codes = [(0, 0), (32, 32), (64, 32), (96, 32), (127, 63)]
    ring = RingFit([(c, f, law(dac_units(c, f))) for c, f in codes])
    assert ring.a == pytest.approx(A, rel=1e-9)
    assert ring.b == pytest.approx(B, rel=1e-9)
    units = dac_units(50, 17)
    assert ring.hz(50, 17) == pytest.approx(law(units), rel=1e-9)
    slope = A / (A + B * units) ** 2
    assert ring.fine_lsb_hz(50, 17) == pytest.approx(slope, rel=1e-4)


def test_ring_fit_through_points_and_monotonic():
    # measured points off the law by up to 2 %, either way
    codes = [(0, 0), (16, 8), (40, 40), (64, 32), (64, 40), (66, 28), (100, 0), (127, 63)]
    wiggle = [1.0, 1.02, 0.985, 1.01, 1.011, 1.012, 0.99, 1.0]
    points = [(c, f, law(dac_units(c, f)) * w) for (c, f), w in zip(codes, wiggle)]
    ring = RingFit(points)
    for coarse, fine, hz in points:
        assert ring.hz(coarse, fine) == pytest.approx(hz, rel=1e-12)
    dense = ring.hz_at_units(np.arange(UNITS_LOW - 50, UNITS_HIGH + 50, 0.25))
    assert np.all(np.diff(dense) > 0)


def test_ring_code_for_frequency():
    ring = RingFit([(c, f, law(dac_units(c, f))) for c, f in [(0, 0), (64, 32), (127, 63)]])
    coarse, fine = ring.code_for(5e8)
    assert abs(ring.hz(coarse, fine) - 5e8) <= ring.fine_lsb_hz(coarse, fine) / 2 * 1.01
    assert 8 <= fine <= 56
    with pytest.raises(ValueError):
        ring.code_for(1e9)


def test_ring_points_that_fit_no_law_fail():
    # five times the frequency for 32 more units puts the law's pole inside the code range
    with pytest.raises(FitError, match="u / \\(a \\+ b u\\)"):
        RingFit([(0, 0, 1e8), (2, 0, 5e8)])
    with pytest.raises(FitError, match="rise"):
        RingFit([(0, 0, 5e8), (64, 32, 4e8)])
    with pytest.raises(FitError, match="two"):
        RingFit([(64, 32, 5e8), (64, 32, 5e8)])


# DETECTOR

def widths(w20=170e-12, wfull=275e-12):
    return PulseWidth({0.02: w20, 0.2: wfull})


def test_width_at_its_points_and_between():
    width = widths()
    assert width.width_s(0.02) == pytest.approx(170e-12)
    assert width.width_s(0.2) == pytest.approx(275e-12)
    assert width.width_s(-0.02) == pytest.approx(170e-12)
    # sqrt(0.02 * 0.2) lies halfway in log amplitude
    assert width.width_s(math.sqrt(0.004)) == pytest.approx(222.5e-12)
    assert width.width_s(0.5) == pytest.approx(275e-12)
    assert width.tau_s == pytest.approx(105e-12 / math.log(10))


def test_dead_band():
    width = widths()
    dead_band = 0.2 * math.exp(-275e-12 / (105e-12 / math.log(10)))
    assert width.dead_band_v == pytest.approx(dead_band)
    assert width.dead_band_v == pytest.approx(0.48e-3, rel=0.01)
    assert width.width_s(dead_band * 0.99) == 0.0
    assert width.width_s(0.0) == 0.0
    assert 0 < width.width_s(dead_band * 1.1) < 5e-12
    assert widths(300e-12, 300e-12).dead_band_v == 0.0


def test_phase_step_per_vote_uses_its_own_pump():
    fit = BlockFit.from_json("tests/cases/provisional_fit_ss.json")
    assert phase_step_per_vote_s(fit, 0.02, UP) == pytest.approx(170e-12 * 0.00975)
    assert phase_step_per_vote_s(fit, 0.02, DN) == pytest.approx(170e-12 * 0.01225)
    assert phase_step_per_vote_s(fit, 0.2, DN) == pytest.approx(275e-12 * 0.01225)


# MEASURED DAC TABLE

def nominal_table(unit=0.2e-6, fault=None):
    coarse = [unit * dac_units(code, 32) for code in range(128)]
    fine = [unit * dac_units(64, code) for code in range(64)]
    if fault:
        low, high, shift = fault
        coarse[low:high] = [value + shift * unit for value in coarse[low:high]]
    return {"coarse": coarse, "fine": fine}


def test_dac_table_of_a_perfect_dac_gives_nominal_units():
    table = DacTable(nominal_table())
    for code in [(0, 0), (64, 32), (127, 63), (31, 57)]:
        assert table.units(*code) == pytest.approx(dac_units(*code))


def test_dac_table_carries_a_missing_segment_into_the_ring():
    law = lambda u: u / (2.0e-6 + 1.1e-9 * u)
    points = [(c, 32, law(dac_units(c, 32))) for c in (32, 96)]
    # codes 64 to 79 lose 256 units, as if one thermometer segment never switched on
    faulty = RingFit(points, nominal_table(fault=(64, 80, -256)))
    healthy = RingFit(points, nominal_table())
    assert faulty.hz(70, 32) == pytest.approx(healthy.hz(54, 32), rel=1e-6)
    assert faulty.hz(80, 32) == pytest.approx(healthy.hz(80, 32), rel=1e-6)
    assert faulty.hz(63, 32) > faulty.hz(64, 32)
