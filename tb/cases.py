import random

import cocotb

from harness import (BOOST, CODE_COARSE, CODE_FINE, COARSE, COARSE_TIMEOUT, FAIL, FINE, FINE_LSB, FINE_TIMEOUT,
                     LOCK_LOSSES, LOCKED, PRBS_CONTROL, RESET, RETRIES, SETTLE_WORDS, STATUS, TIMEOUT_UNIT_WORDS,
                     VOTES_FINE, VOTES_LOCKED, WAIT, Bench, DriftingRing, Results, load_fit, new_link,
                     scaled_ring, shifted_ring, with_code_step, with_offsets)
from model.loop import Transmitter, prbs7, training

TARGET_HZ = 500e6
LOCK_LIMIT_WORDS = 5000         # 20 us of 4 ns words
HOLD_WORDS = 2048
IDLE_WORDS = 4096
DEAD_LINE_OFFSETS_V = [0.003, 0.003, -0.003, -0.003, -0.003, 0.003, 0.003, 0.003, 0.003, 0.003]
CODE_STEP_LIMIT_S = 40e-12      # the plan's bound on any running code change
DEFAULT_FINE_TIMEOUT = 64       # register reset value, units of 64 words

results = Results()


# HELPERS

def mid_hz(fit):
    return new_link(fit).ring.hz(64, 32)


async def acquire(bench, limit=LOCK_LIMIT_WORDS):
    start = bench.link.time_s
    locked = await bench.run(limit, stop=lambda b: b.lock)
    return locked, (bench.link.time_s - start) * 1e6


async def hold_locked(bench, words):
    """Run words words with lock expected high; returns (words with lock low, slips)."""
    link = bench.link
    slips = link.slips
    lows = []
    watch = lambda b: b.lock or lows.append(b.words)
    bench.watchers.append(watch)
    await bench.run(words)
    bench.watchers.remove(watch)
    return len(lows), link.slips - slips


def fine_entry(bench):
    return bench.state == FINE


class StateLog:
    """Every state that the sequencer passes through, and the codes when it enters FINE."""

    def __init__(self, bench):
        self.states = [bench.state]
        self.search_codes = []
        self.lock_seen = False
        bench.watchers.append(self)

    def __call__(self, bench):
        if bench.state != self.states[-1]:
            if bench.state == FINE:
                self.search_codes.append(bench.coarse)
            self.states.append(bench.state)
        self.lock_seen = self.lock_seen or bool(bench.lock)


# LOCK FROM RESET

async def lock_from_reset(dut, corner):
    bench = Bench(dut)
    link = new_link(load_fit(corner))
    await bench.start(link)
    locked, lock_us = await acquire(bench)
    figures = {f"lock_us_{corner}": round(lock_us, 3) if locked else -1}
    if not locked:
        return results.record(f"lock_{corner}", False, figures, f"no lock in {LOCK_LIMIT_WORDS} words")

    link.reset_counts()
    lows, slips = await hold_locked(bench, HOLD_WORDS)
    errors = await bench.prbs_errors()
    figures[f"ring_error_pct_{corner}"] = round((link.ring.hz(bench.coarse, bench.fine) / TARGET_HZ - 1) * 100, 4)
    passed = lows == 0 and slips == 0 and link.bit_errors == 0 and errors == 0
    note = (f"words with lock low {lows}, slips {slips}, model bit errors {link.bit_errors} of "
            f"{link.bits_checked}, checker errors {errors}")
    return results.record(f"lock_{corner}", passed, figures, note)


@cocotb.test()
async def lock_tt(dut):
    await lock_from_reset(dut, "tt")


@cocotb.test()
async def lock_ss(dut):
    await lock_from_reset(dut, "ss")


@cocotb.test()
async def lock_ff(dut):
    await lock_from_reset(dut, "ff")


# IDLE LINE

async def idle_case(dut, name, fit):
    bench = Bench(dut)
    bench.tcon = False
    await bench.start(new_link(fit, "idle"))
    bad = []

    def watch(b):
        if b.state != RESET and (b.state != WAIT or b.lock or b.cp_en or (b.coarse, b.fine) != (64, 32)):
            bad.append(b.words)

    bench.watchers.append(watch)
    await bench.run(IDLE_WORDS)
    note = f"{len(bad)} words outside WAIT with 64/32 and cp_en low, first at {bad[:1]}"
    return results.record(name, not bad, {}, note)


@cocotb.test()
async def idle_line(dut):
    await idle_case(dut, "idle_line", load_fit("tt"))


@cocotb.test()
async def idle_line_offsets(dut):
    await idle_case(dut, "idle_line_offsets", with_offsets(load_fit("tt"), DEAD_LINE_OFFSETS_V))


# PATTERN LOST DURING TRAINING

async def pattern_gap(bench, state, delay, gap):
    """Stop the transmitter delay words after state is entered, for gap words; returns the states
    passed during the gap, the retry count read at its end, and the words until lock after it."""
    link = bench.link
    entered = await bench.run(LOCK_LIMIT_WORDS, stop=lambda b: b.state == state)
    await bench.run(delay)
    bench.tcon = False
    link.transmitter = Transmitter("idle")
    log = StateLog(bench)
    await bench.run(gap)
    states = list(log.states)
    retries = await bench.read(RETRIES)
    bench.tcon = True
    link.transmitter = Transmitter("training")
    locked, lock_us = await acquire(bench)
    return entered, states, retries, locked, lock_us


@cocotb.test()
async def pattern_gap_coarse(dut):
    bench = Bench(dut)
    await bench.start(new_link(load_fit("tt")))
    entered, states, retries, locked, lock_us = await pattern_gap(bench, COARSE, 300, 512)
    figures = {"relock_us_gap_coarse": round(lock_us, 3) if locked else -1}
    passed = entered and states == [COARSE] and retries == 0 and locked
    results.record("pattern_gap_coarse", passed, figures, f"states in the gap {states}, retries {retries}")


@cocotb.test()
async def pattern_gap_timeout(dut):
    bench = Bench(dut)
    await bench.start(new_link(load_fit("tt")))
    words = 32 * TIMEOUT_UNIT_WORDS + 400
    entered, states, retries, locked, lock_us = await pattern_gap(bench, COARSE, 300, words)
    figures = {"relock_us_gap_timeout": round(lock_us, 3) if locked else -1}
    passed = entered and states == [COARSE, WAIT] and retries == 0 and locked
    results.record("pattern_gap_timeout", passed, figures, f"states in the gap {states}, retries {retries}")


@cocotb.test()
async def pattern_gap_fine(dut):
    bench = Bench(dut)
    await bench.start(new_link(load_fit("tt")))
    entered, states, retries, locked, lock_us = await pattern_gap(bench, FINE, 64, 600)
    figures = {"relock_us_gap_fine": round(lock_us, 3) if locked else -1}
    passed = entered and states == [FINE, WAIT] and retries == 0 and locked
    results.record("pattern_gap_fine", passed, figures, f"states in the gap {states}, retries {retries}")


# DEAD LINE IN LOCKED WITH SAMPLER OFFSETS

@cocotb.test()
async def dead_line_offsets(dut):
    bench = Bench(dut)
    link = new_link(with_offsets(load_fit("tt"), DEAD_LINE_OFFSETS_V))
    await bench.start(link)
    locked, _ = await acquire(bench)
    await bench.run(512)
    bench.tcon = False
    link.transmitter = Transmitter("idle")
    start = bench.words
    dropped = await bench.run(1024, stop=lambda b: not b.lock)
    drop_words = bench.words - start
    log = StateLog(bench)
    await bench.run(16)
    requested = bench.state == WAIT and not bench.cp_en and (bench.coarse, bench.fine) == (64, 32)
    await bench.run(IDLE_WORDS)
    stayed = set(log.states) == {WAIT}
    figures = {"dead_line_drop_words": drop_words if dropped else -1}
    note = f"locked {locked}, dropped {dropped}, back in WAIT {requested}, states after {log.states}"
    results.record("dead_line_offsets", locked and dropped and requested and stayed, figures, note)


# RING OFF FREQUENCY AT MID-CODE

async def ring_case(dut, name, fit, must_lock=True, words=LOCK_LIMIT_WORDS):
    bench = Bench(dut)
    link = new_link(fit)
    await bench.start(link)
    log = StateLog(bench)
    figures = {f"mid_code_mhz_{name}": round(link.ring.hz(64, 32) / 1e6, 1)}
    if not must_lock:
        await bench.run(words)
        note = f"states {log.states}"
        return results.record(name, not log.lock_seen, figures, note)

    locked, lock_us = await acquire(bench, words)
    figures[f"lock_us_{name}"] = round(lock_us, 3) if locked else -1
    if not log.search_codes:
        return results.record(name, False, figures, f"no search ended, states {log.states}")
    coarse = log.search_codes[-1]
    error_lsb = search_error_lsb(link.ring, coarse)
    figures[f"search_error_lsb_{name}"] = round(error_lsb, 3)
    note = f"search ended at coarse {coarse} ({link.ring.hz(coarse, 32) / 1e6:.2f} MHz), states {log.states}"
    return results.record(name, locked and abs(error_lsb) <= 1, figures, note)


def search_error_lsb(ring, coarse):
    """Distance of the search's code from 500 MHz, in coarse LSBs at that code."""
    step = ring.hz(min(coarse + 1, 127), 32) - ring.hz(max(coarse - 1, 0), 32)
    return (ring.hz(coarse, 32) - TARGET_HZ) / (step / 2)


@cocotb.test()
async def ring_slow_30(dut):
    # A ring scaled to 70 % tops out below 500 MHz, so the curve is moved down in Hz instead.
    fit = load_fit("tt")
    await ring_case(dut, "ring_slow_30", shifted_ring(fit, 0.7 * TARGET_HZ - mid_hz(fit)))


@cocotb.test()
async def ring_fast_30(dut):
    fit = load_fit("tt")
    await ring_case(dut, "ring_fast_30", scaled_ring(fit, 1.3 * TARGET_HZ / mid_hz(fit)))


# The line tests must pass the pattern from 0.6 to 1.6 times 500 MHz, past the 0.79 to 1.25 that the
# mid-code holds at every corner. The tt ring scaled to 0.6 tops out at 415 MHz, so the slow end moves the
# curve down in Hz instead, which keeps 500 MHz within reach (531 MHz at 127/32).

def ring_at(ratio):
    fit = load_fit("tt")
    if ratio < 1:
        return shifted_ring(fit, ratio * TARGET_HZ - mid_hz(fit))
    return scaled_ring(fit, ratio * TARGET_HZ / mid_hz(fit))


async def ring_loss_case(dut, name, fit):
    """Lock, stop the transmitter until lock drops, then send the pattern again from 64/32."""
    bench = Bench(dut)
    link = new_link(fit)
    await bench.start(link)
    log = StateLog(bench)
    figures = {f"mid_code_mhz_{name}": round(link.ring.hz(64, 32) / 1e6, 1)}
    locked, lock_us = await acquire(bench)
    figures[f"lock_us_{name}"] = round(lock_us, 3) if locked else -1
    if not locked:
        return results.record(name, False, figures, f"no first lock, states {log.states}")

    await bench.run(512)
    bench.tcon = False
    link.transmitter = Transmitter("idle")
    start = bench.words
    dropped = await bench.run(512, stop=lambda b: not b.lock)
    await bench.run(512 - (bench.words - start))
    searches = len(log.search_codes)
    restarted = (bench.coarse, bench.fine) == (64, 32)
    bench.tcon = True
    link.transmitter = Transmitter("training")
    relocked, relock_us = await acquire(bench)
    figures[f"relock_us_{name}"] = round(relock_us, 3) if relocked else -1
    if len(log.search_codes) == searches:
        return results.record(name, False, figures, f"no search after the loss, states {log.states}")

    coarse = log.search_codes[-1]
    error_lsb = search_error_lsb(link.ring, coarse)
    figures[f"search_error_lsb_{name}"] = round(error_lsb, 3)
    passed = dropped and restarted and relocked and abs(error_lsb) <= 1
    note = (f"dropped {dropped}, 64/32 after the loss {restarted}, relocked {relocked}, search ended at coarse "
            f"{coarse} ({link.ring.hz(coarse, 32) / 1e6:.2f} MHz), states {log.states}")
    return results.record(name, passed, figures, note)


@cocotb.test()
async def ring_mid_60(dut):
    await ring_case(dut, "ring_mid_60", ring_at(0.6))


@cocotb.test()
async def ring_mid_147(dut):
    await ring_case(dut, "ring_mid_147", ring_at(1.47))


@cocotb.test()
async def ring_mid_160(dut):
    await ring_case(dut, "ring_mid_160", ring_at(1.6))


@cocotb.test()
async def ring_mid_60_loss(dut):
    await ring_loss_case(dut, "ring_mid_60_loss", ring_at(0.6))


@cocotb.test()
async def ring_mid_147_loss(dut):
    await ring_loss_case(dut, "ring_mid_147_loss", ring_at(1.47))


@cocotb.test()
async def ring_mid_160_loss(dut):
    await ring_loss_case(dut, "ring_mid_160_loss", ring_at(1.6))


@cocotb.test()
async def ring_harmonic(dut):
    fit = load_fit("tt")
    await ring_case(dut, "ring_harmonic", scaled_ring(fit, 0.5 * TARGET_HZ / mid_hz(fit)), must_lock=False,
                    words=2 * LOCK_LIMIT_WORDS)


# FINE FROM A CHOSEN CODE AND PHASE

async def fine_run(dut, fit, coarse, fine, phase_ui=None, hold=0):
    """Acquire up to FINE, restart FINE from the given code (and transmitter phase), run to LOCKED."""
    bench = Bench(dut)
    link = new_link(fit)
    await bench.start(link)
    entered = await bench.run(LOCK_LIMIT_WORDS, stop=fine_entry)
    if not entered:
        return False, -1, -1, "FINE never entered"
    await bench.run(4)
    bench.set_codes(coarse, fine)
    if phase_ui is not None:
        link.transmitter = Transmitter("training", phase_ui=phase_ui)
    start = bench.words
    limit = DEFAULT_FINE_TIMEOUT * TIMEOUT_UNIT_WORDS
    await bench.run(limit + 16, stop=lambda b: b.state != FINE)
    words = bench.words - start
    if bench.state != LOCKED:
        return False, words, -1, f"left FINE for state {bench.state} after {words} words"
    lows, slips = await hold_locked(bench, hold) if hold else (0, 0)
    return lows == 0 and slips == 0, words, slips, f"lock low {lows} words, slips {slips}"


def best_code(fit):
    return new_link(fit).ring.code_for(TARGET_HZ)


async def residual_case(dut, name, offset):
    fit = load_fit("ss")
    coarse, fine = best_code(fit)
    passed, words, _, note = await fine_run(dut, fit, coarse + offset, fine)
    results.record(name, passed, {f"fine_words_{name}": words}, f"from {coarse + offset}/{fine}: {note}")


@cocotb.test()
async def fine_residual_up_ss(dut):
    await residual_case(dut, "fine_residual_up_ss", 1)


@cocotb.test()
async def fine_residual_down_ss(dut):
    await residual_case(dut, "fine_residual_down_ss", -1)


@cocotb.test()
async def fine_phases_ss(dut):
    fit = load_fit("ss")
    coarse, fine = best_code(fit)
    worst, failed, notes = 0, 0, []
    for phase in range(8):
        for residual in (-2, 0, 2):
            passed, words, _, note = await fine_run(dut, fit, coarse, fine + residual, phase / 8, hold=1024)
            worst = max(worst, words)
            if not passed:
                failed += 1
                notes.append(f"phase {phase}/8 residual {residual}: {note}")
    figures = {"fine_phase_runs_failed": failed, "fine_words_worst_ss": worst}
    results.record("fine_phases_ss", failed == 0, figures, "; ".join(notes))


# RECENTRING

class RecentreLog:
    """Each coarse change seen while the loop tracks, checked for one update of both codes."""

    def __init__(self, bench):
        self.codes = (bench.coarse, bench.fine)
        self.up, self.down, self.wrong = [], [], []
        bench.watchers.append(self)

    def __call__(self, bench):
        codes = (bench.coarse, bench.fine)
        old = self.codes
        self.codes = codes
        if codes[0] == old[0] or bench.state not in (FINE, LOCKED):
            return
        if codes == (old[0] + 1, old[1] - 15) and old[1] >= 56:
            self.up.append(old[0])
        elif codes == (old[0] - 1, old[1] + 15) and old[1] <= 8:
            self.down.append(old[0])
        else:
            self.wrong.append((old, codes))


@cocotb.test()
async def recentre_limits(dut):
    bench = Bench(dut)
    link = new_link(load_fit("tt"))
    await bench.start(link)
    locked, _ = await acquire(bench)
    await bench.run(256)
    bench.tcon = False
    log = RecentreLog(bench)
    slips = link.slips
    lows = []
    bench.watchers.append(lambda b: b.lock or lows.append(b.words))

    # The transmitter rate moves 250 ppm every 64 words, well inside the proportional path's hold.
    ppm = 0
    for direction, seen in ((1, log.up), (-1, log.down)):
        for _ in range(120):
            if seen:
                break
            ppm += 250 * direction
            link.transmitter = Transmitter("prbs7", ppm=ppm)
            await bench.run(64)
    await bench.run(256)
    slips = link.slips - slips
    passed = locked and log.up and log.down and not log.wrong and not lows and slips == 0
    note = f"up at {log.up}, down at {log.down}, wrong {log.wrong[:3]}, lock low {len(lows)}, slips {slips}"
    results.record("recentre_limits", passed, {"recentre_ppm_reached": ppm}, note)


@cocotb.test()
async def recentre_every_code(dut):
    fit, assumed = with_code_step(load_fit("tt"), CODE_STEP_LIMIT_S)
    link = new_link(fit)
    ring = link.ring
    drift = DriftingRing(ring)
    link.ring = drift

    # After lock the codes jump to 1/24 while the ring is scaled to keep 500 MHz there. The scale
    # then drifts so that the codes for 500 MHz move 16 DAC units every 640 words, down across
    # coarse 1 to 0 and then up through every code to 127. Two recentrings are then never closer
    # than the lock-loss window allows.
    words_per_code = 640
    start_units = ring.units(1, 24)
    bench = Bench(dut)
    await bench.start(link)
    locked, _ = await acquire(bench)
    await bench.run(256)
    bench.tcon = False
    drift.factor = TARGET_HZ / ring.hz_at_units(start_units)
    bench.set_codes(1, 24)
    await bench.run(256)
    log = RecentreLog(bench)
    slips = link.slips
    lows = []
    bench.watchers.append(lambda b: b.lock or lows.append(b.words))

    units = start_units
    path = [(-1, ring.units(0, 6)), (1, ring.units(127, 60))]
    for direction, end in path:
        while (units - end) * direction < 0 and not lows:
            units += direction * 16 / words_per_code * 8
            drift.factor = TARGET_HZ / ring.hz_at_units(units)
            await bench.run(8)
    await bench.run(256)
    slips = link.slips - slips
    missing = sorted(set(range(127)) - set(log.up))
    passed = locked and not missing and log.down and not log.wrong and not lows and slips == 0
    figures = {"recentres_up": len(log.up), "recentre_slips": slips}
    note = (f"code step {'assumed' if assumed else 'from the fit'}, missing up from {missing[:8]}, down at "
            f"{log.down}, wrong {log.wrong[:3]}, lock low {len(lows)} (first at word {lows[:1]}), "
            f"slips {slips}")
    results.record("recentre_every_code", passed, figures, note)


@cocotb.test()
async def recentre_loss(dut):
    # The ring drifts 16 DAC units every 300 words, so recentrings come faster than the lock-loss
    # window allows and the third one must drop lock.
    link = new_link(load_fit("tt"))
    ring = link.ring
    drift = DriftingRing(ring)
    link.ring = drift
    bench = Bench(dut)
    await bench.start(link)
    locked, _ = await acquire(bench)
    await bench.run(256)
    bench.tcon = False
    log = RecentreLog(bench)
    units = ring.units(bench.coarse, bench.fine)
    ups_at_drop = []
    bench.watchers.append(lambda b: b.lock or ups_at_drop or ups_at_drop.append(len(log.up)))
    for _ in range(400):
        if ups_at_drop:
            break
        units += 16 / 300 * 8
        drift.factor = TARGET_HZ / ring.hz_at_units(units)
        await bench.run(8)
    await bench.run(8)
    losses = await bench.read(LOCK_LOSSES)
    dropped_at = ups_at_drop[0] if ups_at_drop else -1
    figures = {"recentres_at_loss": dropped_at}
    passed = locked and dropped_at == 3 and bench.state == WAIT and losses == 1 and not log.wrong
    note = f"recentres when lock dropped {dropped_at}, state {bench.state}, lock losses {losses}"
    results.record("recentre_loss", passed, figures, note)


# CALIBRATION THAT CAN'T SUCCEED

@cocotb.test()
async def fail_unreachable(dut):
    fit = load_fit("ss")
    top = new_link(fit).ring.hz(127, 63)
    fit = scaled_ring(fit, 0.975 * TARGET_HZ / top)
    bench = Bench(dut)
    link = new_link(fit)
    await bench.start(link)
    log = StateLog(bench)
    failed = await bench.run(40000, stop=lambda b: b.state == FAIL)
    words = bench.words
    await bench.run(1024)
    stayed = bench.state == FAIL
    retries = await bench.read(RETRIES)
    await bench.hold_reset()
    await bench.release()
    await bench.run(64)
    left = bench.state != FAIL
    figures = {"fail_words": words if failed else -1, "fail_retries": retries}
    passed = failed and stayed and left and retries == 4 and not log.lock_seen
    note = (f"FAIL reached {failed}, held {stayed}, left on rst_n {left}, retries {retries}, "
            f"lock seen {log.lock_seen}, states {log.states[:12]}")
    results.record("fail_unreachable", passed, figures, note)


@cocotb.test()
async def fail_search(dut):
    # The top code reaches 440 MHz, so the last measurement reads about 8.8 and the search fails.
    fit = load_fit("ss")
    top = new_link(fit).ring.hz(127, 63)
    fit = scaled_ring(fit, 0.88 * TARGET_HZ / top)
    bench = Bench(dut)
    await bench.start(new_link(fit))
    log = StateLog(bench)
    failed = await bench.run(20000, stop=lambda b: b.state == FAIL)
    words = bench.words
    retries = await bench.read(RETRIES)
    figures = {"fail_search_words": words if failed else -1}
    passed = failed and retries == 4 and not log.lock_seen and FINE not in log.states
    note = f"FAIL reached {failed}, retries {retries}, lock seen {log.lock_seen}, states {log.states[:12]}"
    results.record("fail_search", passed, figures, note)


# LOCK LOSS AND RESET IN LOCKED

@cocotb.test()
async def lock_loss_retrain(dut):
    bench = Bench(dut)
    link = new_link(load_fit("tt"))
    await bench.start(link)
    locked, _ = await acquire(bench)
    await bench.run(512)
    bench.tcon = False
    link.transmitter = Transmitter("idle")
    start = bench.words
    dropped = await bench.run(512, stop=lambda b: not b.lock)
    drop_words = bench.words - start
    await bench.run(512 - drop_words)
    bench.tcon = True
    link.transmitter = Transmitter("training")
    relocked, relock_us = await acquire(bench)
    losses = await bench.read(LOCK_LOSSES)
    figures = {"loss_drop_words": drop_words if dropped else -1, "relock_us": round(relock_us, 3) if relocked else -1}
    note = f"locked {locked}, dropped {dropped}, relocked {relocked}, lock losses {losses}"
    results.record("lock_loss_retrain", locked and dropped and relocked and losses == 1, figures, note)


@cocotb.test()
async def reset_in_locked(dut):
    bench = Bench(dut)
    link = new_link(load_fit("tt"))
    await bench.start(link)
    locked, _ = await acquire(bench)
    await bench.run(512)
    await bench.hold_reset()
    await bench.release()
    await bench.step()
    cleared = bench.state == RESET and (bench.coarse, bench.fine) == (64, 32) and not bench.lock
    relocked, relock_us = await acquire(bench)
    figures = {"reset_relock_us": round(relock_us, 3) if relocked else -1}
    note = f"locked {locked}, cleared by rst_n {cleared}, relocked {relocked}"
    results.record("reset_in_locked", locked and cleared and relocked, figures, note)


# VOTE TO FINE CODE DELAY ON SYNTHETIC WORDS

RING_PERIOD_NS = 2.0
DIVIDER_DELAY_NS = 0.27     # ph0 to clk_word at ss
LATENCY_LIMIT_NS = 32.0


def sample_age_ns(bit):
    """Time from edge sample bit of a word to the clk_word edge that delivers the word. Bits 0 to 4
    come from the ring cycle three before that edge's ph0, bits 5 to 9 from the one two before."""
    cycles, slot = (3, bit) if bit < 5 else (2, bit - 5)
    return (cycles - (2 * slot + 1) / 10) * RING_PERIOD_NS + DIVIDER_DELAY_NS


def vote_words(position):
    """Zero words, then one UP vote at position (its edge sample in the word before for position
    0), then ones. Returns the words and the index of the word holding the edge sample."""
    low = (0, 0)
    if position == 0:
        marked = (0, 1 << 9)
        return [low] * 8 + [marked, (0x3FF, 0)], 8
    data = 0x3FF & ~((1 << position) - 1)
    return [low] * 8 + [(data, 1 << (position - 1))], 8


@cocotb.test()
async def vote_latency(dut):
    worst_ns, worst_words, notes = 0.0, 0, []
    for lead in (0, 1):
        for position in range(10):
            words, index = vote_words(position)
            words = [(0, 0)] * lead + words
            index += lead
            marker = words[index]
            ones = (0x3FF, 0)

            def source():
                yield from words
                while True:
                    yield ones

            bench = Bench(dut)
            await bench.start(source=source(), settings=[(VOTES_FINE, 1)])
            dut.u_seq.track.value = 1
            presented = []
            bench.watchers.append(lambda b: presented.append((int(b.dut.data.value), int(b.edge.value))))
            await bench.run(64, stop=lambda b: presented and presented[-1] == marker)
            start = bench.words
            moved = await bench.run(64, stop=lambda b: b.fine != 32)
            edges = bench.words - start
            if not moved or bench.fine != 33:
                notes.append(f"lead {lead} position {position}: fine {bench.fine} after {edges} words")
                continue
            bit = 9 if position == 0 else position - 1
            delay = sample_age_ns(bit) + edges * 2 * RING_PERIOD_NS
            if delay > worst_ns:
                worst_ns, worst_words = delay, edges
    figures = {"vote_to_fine_ns": round(worst_ns, 2), "vote_to_fine_words": worst_words}
    passed = not notes and 0 < worst_ns <= LATENCY_LIMIT_NS
    results.record("vote_latency", passed, figures, "; ".join(notes))


# PRBS7 CHECKER AND REGISTERS ON SYNTHETIC WORDS

def words_of(bits):
    for index in range(0, len(bits) - 9, 10):
        yield sum(bit << k for k, bit in enumerate(bits[index:index + 10])), 0


def forever(bits):
    while True:
        yield from words_of(bits)


@cocotb.test()
async def prbs_errors(dut):
    period = prbs7(127)
    clean = period * 80
    rng = random.Random(7)
    flipped = list(clean)
    positions = sorted(rng.sample(range(3000, len(clean) - 200, 7), 40))
    positions += [positions[-1] + 3]        # two errors in one word
    for position in positions:
        flipped[position] ^= 1

    bench = Bench(dut)
    await bench.start(source=words_of(flipped + clean))
    await bench.run(len(clean) // 10 + 40)
    counted = await bench.prbs_errors()
    await bench.write(PRBS_CONTROL, 1)
    cleared = await bench.prbs_errors()

    # Words that straddle the change to the pattern may be counted, so the count is cleared again.
    bench.source = forever(training(10))
    await bench.run(64)
    await bench.write(PRBS_CONTROL, 1)
    await bench.run(256)
    status = await bench.read(STATUS)
    junk = await bench.prbs_errors()
    passed = counted == len(positions) and cleared == 0 and not status & 0x40 and junk == 0
    figures = {"prbs_injected": len(positions), "prbs_counted": counted}
    note = f"counted {counted} of {len(positions)}, after clear {cleared}, status on the pattern {status:#04x}"
    results.record("prbs_errors", passed, figures, note)


@cocotb.test()
async def registers(dut):
    bench = Bench(dut)
    await bench.start(source=forever([0] * 10))
    settings = {BOOST: (3, 0x03), COARSE_TIMEOUT: (32, 0xFF), FINE_TIMEOUT: (DEFAULT_FINE_TIMEOUT, 0xFF),
                SETTLE_WORDS: (24, 0xFF), VOTES_FINE: (8, 0x3F), VOTES_LOCKED: (16, 0x3F), FINE_LSB: (40, 0xFF)}
    wrong = []
    for address, (default, _) in settings.items():
        value = await bench.read(address)
        if value != default:
            wrong.append(f"reset {address:#04x} = {value}")
    for pattern in (0xA5, 0x5A):
        for address, (_, mask) in settings.items():
            await bench.write(address, (pattern + address) & 0xFF)
        for address, (_, mask) in settings.items():
            value = await bench.read(address)
            if value != (pattern + address) & mask:
                wrong.append(f"{address:#04x} = {value:#04x} after {pattern + address:#04x}")
        if int(dut.boost.value) != (pattern + BOOST) & 0x03:
            wrong.append(f"boost port {int(dut.boost.value)}")

    for address, expected in ((CODE_COARSE, 64), (CODE_FINE, 32), (RETRIES, 0), (LOCK_LOSSES, 0), (0x3F, 0)):
        await bench.write(address, 0x77)
        value = await bench.read(address)
        if value != expected:
            wrong.append(f"{address:#04x} = {value} against {expected}")
    status = await bench.read(STATUS)
    if status & 0x1F != WAIT:
        wrong.append(f"status {status:#04x}")
    for address, (default, _) in settings.items():
        await bench.write(address, default)
    results.record("registers", not wrong, {}, "; ".join(wrong))
