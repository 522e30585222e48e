import numpy as np
import pytest

from benches import blocks
from benches.ngspice import BenchError

STEP = 10e-12
PERIOD = 2e-9


def clean_step(time, step_at, low=-0.2, high=0.2, tau=8e-9, fast=0.6):
    """A step whose fast part reaches fast of the swing at once and whose rest follows one slow pole."""
    after = np.clip(time - step_at, 0, None)
    swing = high - low
    return np.where(time < step_at, low, high - swing * (1 - fast) * np.exp(-after / tau))


def test_kickback_ripple_is_taken_out():
    time = np.arange(0, 27e-9 + STEP / 2, STEP)
    step = clean_step(time, blocks.STEP_AT)
    ripple = 0.015 * np.sin(2 * np.pi * time / PERIOD) + 0.005 * np.cos(6 * np.pi * time / PERIOD)
    found, level = blocks.kickback_ripple(time, step + ripple, blocks.KICKBACK_FROM, blocks.STEP_AT)
    assert level == pytest.approx(-0.2, abs=1e-6)
    assert np.allclose(found, ripple, atol=1e-6)


def test_kickback_ripple_needs_whole_periods():
    time = np.arange(0, 27e-9, STEP)
    with pytest.raises(BenchError):
        blocks.kickback_ripple(time, np.zeros_like(time), 5e-9, blocks.STEP_AT)
    with pytest.raises(BenchError):
        blocks.kickback_ripple(time, np.zeros_like(time), 1e-9, 7e-9, period=2.005e-9)


def smooth_step(time, crossing, low=-0.2, high=0.16, rise=60e-12, tau=18e-9):
    """A tanh edge at crossing whose last fifth settles by one slow pole."""
    edge = 0.5 * (1 + np.tanh((time - crossing) / rise))
    late = np.clip(time - crossing, 0, None)
    return low + (high - low) * edge * (1 - 0.2 * np.exp(-late / tau))


def test_level_dependent_kickback_is_taken_out():
    time = np.arange(0, 27e-9 + STEP / 2, STEP)
    crossing = blocks.STEP_AT + 2.2e-9
    step = smooth_step(time, crossing)
    share = (step - step[0]) / (0.16 - step[0])
    spikes = np.exp(-((time % PERIOD) - 0.3e-9) ** 2 / (2 * (20e-12) ** 2))
    ripple = (0.017 - 0.03 * share) * spikes
    cut, found, level, before, after = blocks.kickback_removed(time, step + ripple)
    assert level == pytest.approx(step[0] + ripple[:600].mean(), abs=1e-4)
    assert before == pytest.approx(0.017, rel=0.01)
    assert cut[-1] == pytest.approx(time[-1] - PERIOD / 2, abs=STEP)
    # the ripple's mean stays, since it shifts the samplers' input as well
    truth = smooth_step(cut, crossing)
    late = cut > crossing + blocks.SMOOTH_AFTER + blocks.SMOOTH_FADE
    kept = (0.017 - 0.03 * share[:cut.size]) * spikes[:400].mean()
    assert np.abs(found - truth - kept)[late].max() < 1e-4
    assert np.abs(np.diff(found[late])).max() < 0.05e-3
    near = (cut > crossing - 1e-9) & (cut < crossing + 1e-9)
    assert np.abs(found - truth)[near].max() < 3e-3


def test_tail_is_extended_by_its_pole():
    time = np.arange(0, 27e-9 + STEP / 2, STEP)
    step = clean_step(time, blocks.STEP_AT, tau=8e-9)
    longer_time, longer, tau = blocks.extended_tail(time, step, -0.2, blocks.STEP_AT)
    assert tau == pytest.approx(8e-9, rel=1e-3)
    truth = clean_step(longer_time, blocks.STEP_AT, tau=8e-9)
    assert np.abs(longer - truth).max() < 1e-6
    assert abs(longer[-1] - 0.2) < 2 * blocks.TAIL_SETTLED * 0.4


def test_settled_step_is_kept():
    time = np.arange(0, 27e-9 + STEP / 2, STEP)
    step = clean_step(time, blocks.STEP_AT, tau=0.2e-9)
    longer_time, longer, tau = blocks.extended_tail(time, step, -0.2, blocks.STEP_AT)
    assert tau == 0.0 and longer_time.size == time.size


def test_overshooting_or_falling_tail_fails():
    time = np.arange(0, 27e-9 + STEP / 2, STEP)
    step = clean_step(time, blocks.STEP_AT, high=0.25)
    with pytest.raises(BenchError):
        blocks.extended_tail(time, step, -0.2, blocks.STEP_AT, final=0.2)
    with pytest.raises(BenchError):
        blocks.extended_tail(time, -step, 0.2, blocks.STEP_AT)


def write_ph0(path, hz, pump=None, stop=8.6e-9, vdd=1.2):
    """A ph0 square wave at hz, and at hz times (1 + up) and (1 - dn) in the pump windows."""
    time = np.arange(0, stop, 5e-12)
    rate = np.full_like(time, hz)
    if pump:
        up, down = pump
        rate[time >= blocks.PUMP_UP_AT] = hz * (1 + up)
        rate[time >= blocks.PUMP_DN_AT] = hz * (1 - down)
    phase = np.concatenate(([0.0], np.cumsum(rate[1:] * np.diff(time))))
    ph0 = np.where((phase % 1.0) < 0.5, 0.0, vdd)
    path.mkdir(parents=True, exist_ok=True)
    lines = ["time v(ph0)"] + [f"{t:.6e} {v:.6e}" for t, v in zip(time, ph0)]
    (path / "ring_point.txt").write_text("\n".join(lines) + "\n")


def test_ring_point_frequency(tmp_path):
    write_ph0(tmp_path / "point", 497e6)
    result = blocks.ring_point_result(tmp_path, "point", 1.2)
    assert result["hz"] == pytest.approx(497e6, rel=2e-3)


def test_ring_point_pump_fractions_keep_their_signs(tmp_path):
    write_ph0(tmp_path / "pump", 500e6, pump=(0.015, 0.012), stop=27e-9)
    result = blocks.ring_point_result(tmp_path, "pump", 1.2, pump=True)
    assert result["pump_up_frac"] == pytest.approx(0.015, abs=1e-3)
    assert result["pump_dn_frac"] == pytest.approx(0.012, abs=1e-3)


# A held DN unit on a ring at 400 MHz, as when the pump's buses are swapped: each window still holds three edges.
def test_ring_point_pump_windows_at_400_mhz(tmp_path):
    write_ph0(tmp_path / "pump", 400e6, pump=(-0.015, 0.012), stop=27e-9)
    result = blocks.ring_point_result(tmp_path, "pump", 1.2, pump=True)
    assert result["pump_up_frac"] == pytest.approx(-0.015, abs=2e-3)


def test_ring_point_without_edges_fails(tmp_path):
    write_ph0(tmp_path / "slow", 50e6)
    with pytest.raises(BenchError):
        blocks.ring_point_result(tmp_path, "slow", 1.2)


def dac_table(unit=0.2e-6):
    return {"coarse": [unit * (768 + 16 * code + 32) for code in range(128)],
            "fine": [unit * (768 + 16 * 64 + code) for code in range(64)]}


def test_code_near_the_target():
    table = dac_table()

    def law(code):
        current = blocks.dac_current(table, code)
        return current / (2e-13 + 1e-3 * current)

    points = [(code, law(code)) for code in [(24, 32), (64, 32), (104, 32)]]
    wanted = blocks.code_near(table, points, target=law((70, 40)))
    assert wanted == (70, 40)


def write_dac_sweeps(folder, coarse_count):
    for run, name, first, last in (("dac_coarse_low", "coarse", 0, 63), ("dac_coarse_high", "coarse", 64, coarse_count - 1),
                                   ("dac_fine", "fine", 0, 63)):
        (folder / run).mkdir()
        (folder / run / f"dac_{name}.txt").write_text(
            f"v-sweep {name}_ua\n" + "\n".join(f"{k} {k}" for k in range(first, last + 1)))


def test_dac_table_reads_both_sweeps(tmp_path):
    write_dac_sweeps(tmp_path, 128)
    table = blocks.dac_result(tmp_path)
    assert table["coarse"][127] == pytest.approx(127e-6) and table["fine"][63] == pytest.approx(63e-6)


def test_dac_table_garbled_fails(tmp_path):
    write_dac_sweeps(tmp_path, 100)
    with pytest.raises(BenchError):
        blocks.dac_result(tmp_path)
