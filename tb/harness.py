import dataclasses
import json
import os
from pathlib import Path

from cocotb.triggers import Timer

from model.fit import BlockFit
from model.loop import Link, Transmitter

ROOT = Path(__file__).resolve().parent.parent
FIT_DIR = ROOT / "tests" / "cases"

WORD_PS = 4000              # word period of the synthetic runs
OUTPUT_DELAY_PS = 300       # retimer outputs and register inputs change this long after a word edge
RESET_HOLD_PS = 20000

RESET, WAIT, COARSE, FINE, LOCKED, FAIL = range(6)
STATE_NAMES = ["RESET", "WAIT", "COARSE", "FINE", "LOCKED", "FAIL"]

# REGISTERS
STATUS, CODE_COARSE, CODE_FINE, RETRIES, LOCK_LOSSES = 0x00, 0x01, 0x02, 0x03, 0x04
PRBS_LOW, PRBS_HIGH, PRBS_CONTROL = 0x05, 0x06, 0x07
BOOST, COARSE_TIMEOUT, FINE_TIMEOUT, SETTLE_WORDS = 0x08, 0x09, 0x0A, 0x0B
VOTES_FINE, VOTES_LOCKED, FINE_LSB = 0x0C, 0x0D, 0x0E

TIMEOUT_UNIT_WORDS = 64


# FITS

def load_fit(corner):
    return BlockFit.from_json(FIT_DIR / f"fit_{corner}.json")


def scaled_ring(fit, factor):
    """The same ring with every frequency multiplied by factor."""
    points = [[coarse, fine, hz * factor] for coarse, fine, hz in fit.ring_points]
    return dataclasses.replace(fit, ring_points=points)


def shifted_ring(fit, delta_hz):
    """The same ring with delta_hz added at every code, so its tuning slope in Hz is kept."""
    points = [[coarse, fine, hz + delta_hz] for coarse, fine, hz in fit.ring_points]
    return dataclasses.replace(fit, ring_points=points)


def with_offsets(fit, offsets_v):
    return dataclasses.replace(fit, sampler_offsets_v=list(offsets_v))


def with_code_step(fit, worst_s):
    """The fit's own code-change phase step, or worst_s where the fit has none."""
    if fit.code_step_s is not None:
        return fit, False
    return dataclasses.replace(fit, code_step_s={"worst": worst_s}), True


class DriftingRing:
    """A ring whose frequency at every code is scaled by a factor that the case moves between words."""

    def __init__(self, ring, factor=1.0):
        self.ring = ring
        self.factor = factor

    def hz(self, coarse, fine):
        return self.ring.hz(coarse, fine) * self.factor

    def __getattr__(self, name):
        return getattr(self.ring, name)


# BENCH

class Bench:
    """The controller around the loop model, one clk_word period at a time.

    Link.word returns the word that the retimer delivers at the next edge, so each word goes onto
    data and edge one edge after the call that made it."""

    def __init__(self, dut):
        self.dut = dut
        self.edge = dut["edge"]
        self.state_handle = dut.u_seq.state
        self.link = None
        self.source = None          # words of a synthetic run, in place of the model
        self.tcon = True            # training while lock is low, PRBS7 while it is high
        self.pending = (0, 0)
        self.port = (0, 0, 0)
        self.watchers = []
        self.words = 0
        self.coarse = self.fine = self.cp_en = self.lock = self.state = 0
        self.last_state = -1

    # CLOCK

    async def hold_reset(self, hold_ps=RESET_HOLD_PS):
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk_word.value = 0
        await Timer(hold_ps, unit="ps")

    async def release(self):
        self.dut.rst_n.value = 1
        await Timer(OUTPUT_DELAY_PS, unit="ps")

    async def start(self, link=None, source=None, settings=()):
        """Reset with the clock stopped, then run from the first edge with a new model or word source."""
        dut = self.dut
        self.link, self.source = link, source
        self.pending = (0, 0)
        self.port = (0, 0, 0)
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        dut.data.value = 0
        self.edge.value = 0
        await self.hold_reset()
        await self.release()
        self.words = 0
        for address, value in settings:
            await self.write(address, value)

    async def step(self):
        dut = self.dut
        dut.clk_word.value = 1
        await Timer(OUTPUT_DELAY_PS, unit="ps")

        self.coarse = int(dut.coarse.value)
        self.fine = int(dut.fine.value)
        self.cp_en = int(dut.cp_en.value)
        self.lock = int(dut.lock.value)
        self.state = int(self.state_handle.value)

        data, edge = self.pending
        dut.data.value = data
        self.edge.value = edge
        address, value, enable = self.port
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_we.value = enable

        if self.link is not None:
            word = self.link.word(self.coarse, self.fine, self.cp_en)
            self.pending = (word.data, word.edge)
            period = max(2 * OUTPUT_DELAY_PS + 2, round(word.period_s * 1e12))
        else:
            self.pending = next(self.source)
            period = WORD_PS
        high = period // 2
        await Timer(high - OUTPUT_DELAY_PS, unit="ps")
        dut.clk_word.value = 0
        await Timer(period - high, unit="ps")

        self.words += 1
        if self.state != self.last_state:
            self.dut._log.info("word %d: %s, codes %d/%d", self.words, STATE_NAMES[self.state], self.coarse,
                               self.fine)
            self.last_state = self.state
        if self.tcon and self.link is not None:
            self.follow_lock()
        for watch in self.watchers:
            watch(self)

    async def run(self, words, stop=None):
        """Run up to words words; True as soon as stop(bench) holds."""
        for _ in range(words):
            await self.step()
            if stop is not None and stop(self):
                return True
        return False

    # TIMING CONTROLLER

    def follow_lock(self):
        pattern = self.link.transmitter.pattern
        if self.lock and pattern == "training":
            self.link.transmitter = Transmitter("prbs7")
        elif not self.lock and pattern == "prbs7":
            self.link.transmitter = Transmitter("training")

    # REGISTER PORT

    async def write(self, address, value):
        # Held for two word edges, one of which is a clk_ctrl rising edge, then two more edges so
        # that what the write starts has taken effect.
        self.port = (address, value, 1)
        await self.run(2)
        self.port = (address, 0, 0)
        await self.run(2)

    async def read(self, address):
        # The address goes out just after a word edge, and one of the next two edges is a
        # clk_ctrl rising edge, so the data is read after both.
        self.port = (address, 0, 0)
        await self.run(3)
        return int(self.dut.reg_rdata.value)

    async def prbs_errors(self):
        low = await self.read(PRBS_LOW)
        high = await self.read(PRBS_HIGH)
        return high << 8 | low

    # INTERNAL REGISTERS FOR CASES THAT START FINE FROM A CHOSEN CODE

    def set_codes(self, coarse, fine):
        codes = self.dut.u_codes
        codes.coarse.value = coarse
        codes.fine.value = fine
        codes.count.value = 0


def new_link(fit, pattern="training", seed=1):
    return Link(fit, Transmitter(pattern), seed=seed)


# RESULTS

class Results:
    """One JSON line per case, read back by tb/logic.py."""

    def __init__(self):
        self.path = Path(os.environ.get("TATREC_LOGIC_RESULTS", "logic_results.jsonl"))

    def record(self, case, passed, figures=None, note=""):
        entry = {"case": case, "failed": 0 if passed else 1, "figures": figures or {}, "note": note}
        with self.path.open("a") as stream:
            stream.write(json.dumps(entry) + "\n")
        return entry
