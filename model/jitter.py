from typing import NamedTuple

from model.loop import Link, Transmitter

SJ_HZ = 1e6
OFFSET_PPM = 300.0
RANDOM_JITTER_S = 2e-12     # rms on every transmitter edge, seeded
TOLERANCE_BITS = 10_000     # four periods of the 1 MHz jitter
LOCK_WORDS = 100
FIRST_UIPP = 0.1
TOP_UIPP = 8.0
RESOLUTION_UIPP = 0.02


class Tolerance(NamedTuple):
    uipp: float             # largest amplitude run with no bit error
    bounded: bool           # False when even the top amplitude ran clean


def sj_transmitter(amplitude_uipp, seed=1):
    return Transmitter("prbs7", ppm=OFFSET_PPM, sj_uipp=amplitude_uipp, sj_hz=SJ_HZ,
                       random_jitter_s=RANDOM_JITTER_S, seed=seed)


class ToleranceSearch:
    """Doubles the SJ amplitude until a run fails, then bisects between the last clean and the first failing run."""

    def __init__(self, first_uipp=FIRST_UIPP, top_uipp=TOP_UIPP, resolution_uipp=RESOLUTION_UIPP):
        if not 0 < first_uipp <= top_uipp or resolution_uipp <= 0:
            raise ValueError("the search needs 0 < first <= top and a positive resolution")
        self.top_uipp = top_uipp
        self.resolution_uipp = resolution_uipp
        self.passed_uipp = 0.0
        self.failed_uipp = None
        self.amplitude_uipp = first_uipp

    def record(self, error_free):
        if self.amplitude_uipp is None:
            raise RuntimeError("the search has ended")
        if error_free:
            self.passed_uipp = self.amplitude_uipp
        else:
            self.failed_uipp = self.amplitude_uipp
        if self.failed_uipp is None:
            self.amplitude_uipp = None if self.passed_uipp >= self.top_uipp else min(2 * self.passed_uipp,
                                                                                    self.top_uipp)
        elif self.failed_uipp - self.passed_uipp <= self.resolution_uipp:
            self.amplitude_uipp = None
        else:
            self.amplitude_uipp = (self.passed_uipp + self.failed_uipp) / 2

    @property
    def result(self):
        return Tolerance(self.passed_uipp, self.failed_uipp is not None)


def jitter_tolerance(run, search=None):
    """Largest SJ amplitude (UIpp) for which run(amplitude_uipp) reports a clean run, an estimate."""
    search = search or ToleranceSearch()
    while search.amplitude_uipp is not None:
        search.record(bool(run(search.amplitude_uipp)))
    return search.result


def fixed_code_tolerance(fit, code, bits=TOLERANCE_BITS, search=None):
    """Tolerance with the proportional path alone, the codes held where they start."""
    def run(amplitude_uipp):
        link = Link(fit, Transmitter("prbs7", ppm=OFFSET_PPM))
        for _ in range(LOCK_WORDS):
            link.word(*code, 1)
        link.transmitter = sj_transmitter(amplitude_uipp)
        link.reset_counts()
        for _ in range(-(-bits // 10)):
            link.word(*code, 1)
        return link.bit_errors == 0
    return jitter_tolerance(run, search)
