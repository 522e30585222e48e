import json
import os
from collections import Counter
from pathlib import Path

import cocotb

from harness import Bench
from model.fit import BlockFit
from model.jitter import OFFSET_PPM, RANDOM_JITTER_S, SJ_HZ
from model.loop import Link, Transmitter

LOCK_LIMIT_WORDS = 10_000   # 40 us, twice the specification's lock time
HOLD_WORDS = 2_000
HANDED_WORDS = 1_000        # the codes handed to the lane are the most common pair over these last words
TRACE_EVERY = 8
JTOL_WORDS = 1_000          # four periods of 1 MHz at 4 ns a word
JTOL_STEPS_UIPP = [0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0]
SEED = 7


def trace_point(link, bench):
    return [round(link.time_s * 1e6, 4), bench.state, bench.coarse, bench.fine, bench.lock]


@cocotb.test()
async def train_from_reset(dut):
    fit = BlockFit.from_json(os.environ["TATREC_FIT"])
    record = {"fit": fit.source}
    bench = Bench(dut)
    bench.tcon = False
    link = Link(fit, Transmitter("training"), seed=SEED)
    trace = []
    bench.watchers.append(lambda b: b.words % TRACE_EVERY or trace.append(trace_point(link, b)))
    await bench.start(link)

    # LOCK FROM RESET
    locked = await bench.run(LOCK_LIMIT_WORDS, stop=lambda b: b.lock)
    record["locked"] = bool(locked)
    record["lock_time_us"] = link.time_s * 1e6
    record["lock_code"] = [bench.coarse, bench.fine]

    # HOLD ON DATA
    link.transmitter = Transmitter("prbs7")
    link.reset_counts()
    start = bench.words
    codes = Counter()
    lock_lows = []

    def hold_watch(b):
        if b.words - start > HOLD_WORDS - HANDED_WORDS:
            codes.update([(b.coarse, b.fine)])
        if not b.lock:
            lock_lows.append(b.words)

    bench.watchers.append(hold_watch)
    await bench.run(HOLD_WORDS)
    bench.watchers.remove(hold_watch)
    record["hold"] = {"words": bench.words - start, "lock_low_words": len(lock_lows), "slips": link.slips,
                      "bit_errors": link.bit_errors, "bits": link.bits_checked}
    record["code"] = list(codes.most_common(1)[0][0])

    # JITTER TOLERANCE, 1 MHz SJ WITH 300 PPM
    passed = 0.0
    failed = None
    if locked:
        for amplitude in JTOL_STEPS_UIPP:
            link.transmitter = Transmitter("prbs7", ppm=OFFSET_PPM, sj_uipp=amplitude, sj_hz=SJ_HZ,
                                           random_jitter_s=RANDOM_JITTER_S, seed=SEED)
            link.reset_counts()
            dropped = await bench.run(JTOL_WORDS, stop=lambda b: not b.lock)
            if dropped or link.bit_errors or link.slips:
                failed = amplitude
                break
            passed = amplitude
    record["jtol"] = {"uipp": passed, "failed_uipp": failed, "words": JTOL_WORDS, "ppm": OFFSET_PPM,
                      "sj_hz": SJ_HZ, "random_jitter_s": RANDOM_JITTER_S}
    record["trace"] = trace
    Path(os.environ["TATREC_TRAINING"]).write_text(json.dumps(record) + "\n")
