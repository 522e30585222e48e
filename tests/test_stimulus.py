import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from benches import stimulus  # noqa: E402


def longest_run(bits, value):
    best = run = 0
    for bit in bits:
        run = run + 1 if bit == value else 0
        best = max(best, run)
    return best


# PRBS7

def test_prbs7_first_bits():
    assert stimulus.prbs7(24) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0]


def test_prbs7_period_and_balance():
    bits = stimulus.prbs7(3 * 127)
    period = bits[:127]
    assert bits[127:254] == period and bits[254:] == period
    assert all(bits[shift:shift + 127] != period for shift in range(1, 127))
    assert sum(period) == 64
    assert longest_run(period + period, 1) == 7
    assert longest_run(period + period, 0) == 6


def test_prbs7_seed_rotates_the_sequence():
    reference = stimulus.prbs7(254)
    other = stimulus.prbs7(127, seed=0x01)
    assert other != reference[:127]
    assert any(reference[shift:shift + 127] == other for shift in range(127))


def test_training_pattern():
    assert stimulus.training(23) == [1] * 5 + [0] * 5 + [1] * 5 + [0] * 5 + [1] * 3


@pytest.mark.parametrize("nbits, seed", [(-1, 0x7F), (2.5, 0x7F), ("8", 0x7F), (8, 0), (8, 0x80), (8, -3)])
def test_prbs7_rejects_garbled_arguments(nbits, seed):
    with pytest.raises(ValueError):
        stimulus.prbs7(nbits, seed)


# DRIVER LEVELS AND EDGES

def test_leg_levels_open_circuit():
    assert stimulus.LEG_AMPLITUDE == pytest.approx(0.3)
    high = stimulus.leg_points([1], 1)[-1][1]
    low = stimulus.leg_points([0], 1)[-1][1]
    assert high == pytest.approx(1.1) and low == pytest.approx(0.5)

    # half of the open-circuit swing reaches 100 ohm from 2 x 50 ohm
    assert (high - low) * 2 * stimulus.LOAD / (stimulus.LOAD + 2 * stimulus.SOURCE) == pytest.approx(0.6)


def test_one_drives_positive_leg_high():
    positive = stimulus.leg_points([1, 0], 1)
    negative = stimulus.leg_points([1, 0], -1)
    assert positive[2][1] > negative[2][1]
    assert positive[-1][1] < negative[-1][1]


def test_edge_times():
    points = stimulus.leg_points([1, 0, 0, 1], 1, start=1e-9, idle_bits=2)
    expected = [
        (0.0, 0.8),
        (1.8e-9, 0.8), (1.86e-9, 1.1),
        (2.2e-9, 1.1), (2.26e-9, 0.5),
        (3.0e-9, 0.5), (3.06e-9, 1.1),
    ]
    assert len(points) == len(expected)
    for (time, value), (want_time, want_value) in zip(points, expected):
        assert time == pytest.approx(want_time, abs=1e-15)
        assert value == pytest.approx(want_value)


def test_parked_line_starts_at_first_bit():
    points = stimulus.leg_points([0, 0, 1], 1, start=1e-9, parked=True)
    assert points[0] == (0.0, pytest.approx(0.5))
    assert [value for _, value in points].count(pytest.approx(0.8)) == 0
    assert points[1] == (pytest.approx(1.8e-9), pytest.approx(0.5))
    assert points[2] == (pytest.approx(1.86e-9), pytest.approx(1.1))


def test_edge_at_time_zero_has_no_repeated_point():
    points = stimulus.leg_points([0, 1], -1)
    assert points[:3] == [(0.0, 0.8), (pytest.approx(60e-12), pytest.approx(1.1)), (pytest.approx(400e-12), pytest.approx(1.1))]
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [1, -1], [0, 0.5], ["1", 0], [None]])
def test_driver_rejects_garbled_bits(bits):
    with pytest.raises(ValueError):
        stimulus.driver_lines(bits, "tx_p", "tx_n")


@pytest.mark.parametrize("options", [{"start": -1e-9}, {"idle_bits": -1}, {"idle_bits": 1.5}])
def test_driver_rejects_garbled_timing(options):
    with pytest.raises(ValueError):
        stimulus.driver_lines([1, 0], "tx_p", "tx_n", **options)


# DRIVER IN NGSPICE

def test_driver_into_100_ohm(tmp_path):
    bits = [1, 1, 0, 1, 0, 0]
    deck = ["driver check"]
    deck += stimulus.driver_lines(bits, "tx_p", "tx_n", start=0.2e-9, idle_bits=1)
    deck += [
        "Rload tx_p tx_n 100",
        ".control",
        "set num_threads=1",
        "tran 1p 3.2n 0 5p",
        "wrdata driver.txt v(tx_p) v(tx_n)",
        ".endc",
        ".end",
    ]
    (tmp_path / "driver.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "driver.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0 and not re.search(r"error|warning", run.stdout + run.stderr, re.I)

    data = np.loadtxt(tmp_path / "driver.txt")
    time, positive, negative = data[:, 0], data[:, 1], data[:, 3]

    # idle before the first bit, then one sample in the middle of each bit
    idle = np.interp(0.4e-9, time, positive - negative)
    assert idle == pytest.approx(0.0, abs=1e-6)
    middles = 0.6e-9 + (np.arange(len(bits)) + 0.5) * stimulus.UI
    difference = np.interp(middles, time, positive - negative)
    common = np.interp(middles, time, (positive + negative) / 2)
    assert difference == pytest.approx([0.3 if bit else -0.3 for bit in bits], abs=1e-3)
    assert common == pytest.approx([0.8] * len(bits), abs=1e-3)

    # the falling edge of bit 2 crosses zero half way through its 60 ps ramp
    after = time > 1.2e-9
    falling = np.argmax((positive - negative)[after] < 0.0)
    assert time[after][falling] == pytest.approx(1.43e-9, abs=3e-12)
