import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import detector_post, measure, ngspice  # noqa: E402
from benches.ngspice import BenchError  # noqa: E402

RING_TARGET_HZ = 500e6
JOBS = 8                    # ngspice runs of one bench at once, every first block run side by side

# CTLE STEP
STEP_AT = 7e-9              # transmitter edge, as in ctle_step.sp
KICKBACK_FROM = 1e-9        # the samplers' kickback alone, whole clock periods from here to STEP_AT
KICKBACK_PERIOD = 2e-9      # one ring cycle at 500 MHz, the samplers' clock
KICKBACK_LAST = 4           # clock periods at the end of the run that give the kickback after the step
SMOOTH_AFTER = 1.5e-9       # past the step's mid crossing, where the one-period average takes over
SMOOTH_FADE = 1e-9
TAIL_START = 10e-9          # after the step, where the slow pole is alone
TAIL_SETTLED = 1e-4         # of the swing, where the extended tail stops
TAIL_LONGEST = 400e-9

# RING
PUMP_UP_AT = 9e-9           # as ring_point.sp
PUMP_DN_AT = 18e-9
PUMP_SETTLE = 1.5e-9
SPREAD_CODES = [(32, 32), (64, 32), (96, 32)]
DAC_FINE_AT = 32            # dac_sweep.sp: coarse codes at fine 32, fine codes at coarse 64


def read(path, names):
    try:
        return measure.read_wrdata(path, names)
    except ValueError as error:
        raise BenchError(str(error)) from None


# CTLE STEP RESPONSE

def ctle_step_run(settings, common_mode):
    return "ctle_step", ngspice.deck_from_file(settings, "ctle_step.sp"), {
        "ctle_step.param": f".param vcm={common_mode:g}\n"}


def kickback_ripple(time, values, start, stop, period=KICKBACK_PERIOD):
    """The samplers' kickback: one clock period of the run before the step, averaged over the whole periods from
    start to stop and repeated over the run, with its mean (the level before the step) taken out.

    Returns the ripple and that level."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.size != values.size or time.size < 10:
        raise BenchError("the CTLE step run holds too few points")
    step = time[1] - time[0]
    samples = int(round(period / step))
    if np.any(np.abs(np.diff(time) - step) > step * 1e-6) or abs(samples * step - period) > step * 1e-3:
        raise BenchError("the CTLE step run is not on an even grid that divides the clock period")
    first = int(np.searchsorted(time, start - step / 2))
    periods = int((stop - time[first] + step / 2) // period)
    if periods < 2:
        raise BenchError(f"{periods} clock periods before the step, at least 2 needed for the kickback")
    template = values[first:first + periods * samples].reshape(periods, samples).mean(axis=0)
    level = float(template.mean())
    ripple = template[(np.arange(time.size) - first) % samples] - level
    return ripple, level


def extended_tail(time, step, level, step_at, final=None, start=TAIL_START, settled=TAIL_SETTLED,
                  longest=TAIL_LONGEST):
    """The step continued past the run by the exponential that its last part follows.

    The front end is symmetric, so the step settles at minus the level before it unless final is given. The
    remainder final - s(t) after start is fitted by A exp(-t / tau) and continued until it is below settled times
    the swing. Returns time, step and tau (s), tau being zero when the run had already settled."""
    time, step = np.asarray(time, dtype=float), np.asarray(step, dtype=float)
    final = -level if final is None else final
    swing = final - level
    if not swing > 0:
        raise BenchError(f"the CTLE step does not rise: {level * 1e3:.1f} mV before, {final * 1e3:.1f} mV after")
    tail = time >= step_at + start
    if np.count_nonzero(tail) < 10:
        raise BenchError("the CTLE step run ends before its tail can be fitted")
    remainder = final - step[tail]
    if np.abs(remainder).max() < settled * swing * 10:
        return time, step, 0.0
    if np.any(remainder <= 0):
        raise BenchError("the CTLE step overshoots its settled level in the tail, so no single pole fits it")
    slope, intercept = np.polyfit(time[tail], np.log(remainder), 1)
    if not slope < 0:
        raise BenchError("the CTLE step's tail does not decay")
    tau = -1 / slope
    step_s = time[1] - time[0]
    stop = min(time[-1] + longest, time[-1] + tau * np.log(remainder[-1] / (settled * swing)))
    extra = np.arange(time[-1] + step_s, stop + step_s, step_s)
    # The continuation starts from the run's last point, so the two join without a jump.
    continued = final - remainder[-1] * np.exp(-(extra - time[-1]) / tau)
    return np.concatenate((time, extra)), np.concatenate((step, continued)), float(tau)


def kickback_removed(time, values, step_at=STEP_AT, period=KICKBACK_PERIOD):
    """The step with the samplers' kickback taken out.

    The kickback follows the sampler clocks, never the data, so a model that adds up step responses must not
    carry it. Around the transition the ripple is taken from the clock periods before the step and at the end of
    the run (its line taken out), blended by how far the step has gone. From SMOOTH_AFTER past the mid crossing
    the step is the average over one clock period, which removes every harmonic of the ripple while the response
    left there is slow; the run is cut half a period short so that every average is whole.

    Returns time, step, the level before it, and the ripple's peak to peak before and after the step (V)."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    before, level = kickback_ripple(time, values, KICKBACK_FROM, step_at, period)
    window = time >= time[-1] - KICKBACK_LAST * period
    drift = np.polyval(np.polyfit(time[window], values[window], 1), time)
    after, _ = kickback_ripple(time, values - drift, time[-1] - KICKBACK_LAST * period, time[-1] + period / 2,
                               period)
    final = float(np.mean(values[window]))
    if not final - level > 0:
        raise BenchError(f"the CTLE step does not rise: {level * 1e3:.1f} mV before, {final * 1e3:.1f} mV after")
    share = np.clip((values - before - level) / (final - level), 0.0, 1.0)
    near = values - before - (after - before) * share

    middle = (level + final) / 2
    crossed = np.flatnonzero((time > step_at) & (near >= middle))
    if not crossed.size:
        raise BenchError("the CTLE step never reaches its mid level")
    samples = int(round(period / (time[1] - time[0])))
    averaged = np.convolve(values, np.ones(samples) / samples, mode="same")
    keep = time <= time[-1] - period / 2
    fade = np.clip((time - time[crossed[0]] - SMOOTH_AFTER) / SMOOTH_FADE, 0.0, 1.0)
    step = near * (1 - fade) + averaged * fade
    return time[keep], step[keep], level, float(np.ptp(before)), float(np.ptp(after))


def ctle_step_result(folder):
    time, vectors = read(Path(folder) / "ctle_step" / "ctle_step.txt", ["step"])
    time, step, level, before, after = kickback_removed(time, vectors["step"])
    extended_time, extended, tau = extended_tail(time, step, level, STEP_AT)
    response = {"dt_s": float(time[1] - time[0]), "t0_s": STEP_AT - float(time[0]),
                "volts": [round(float(value), 7) for value in extended]}
    return response, {"ctle_tail_tau_ns": tau * 1e9, "ctle_level_mv": level * 1e3,
                      "ctle_kickback_mv_pp": before * 1e3, "ctle_kickback_after_mv_pp": after * 1e3,
                      "ctle_step_run_ns": float(time[-1] - STEP_AT) * 1e9}


# DETECTOR PULSES

def detector_run(settings):
    return "detector_pulse", ngspice.deck_from_file(settings, "detector_pulse.sp"), {}


def detector_result(folder):
    try:
        figures = detector_post.measure(detector_post.load(Path(folder) / "detector_pulse" / "detector.txt"))
    except detector_post.MeasureError as error:
        raise BenchError(f"detector pulse run: {error}") from None
    if figures["glitches"] or figures["both_ui"]:
        raise BenchError(f"the detector pulse run gave {figures['glitches']} glitches and {figures['both_ui']} "
                         "unit intervals with both UP and DN")
    return figures


# CURRENT DAC

DAC_SWEEPS = [("dac_coarse_low", "coarse", 0, 63), ("dac_coarse_high", "coarse", 64, 127), ("dac_fine", "fine", 0, 63)]


def dac_runs(settings):
    """The DAC sweeps, split into runs that can go side by side."""
    text = ngspice.deck_from_file(settings, "dac_sweep.sp")
    return [(folder, text, {"dac_sweep.param": f".param sweep_coarse={int(kind == 'coarse')} first_code={first} "
                                               f"last_code={last}\n"})
            for folder, kind, first, last in DAC_SWEEPS]


def dac_result(folder):
    tables = {}
    for name, count in (("coarse", 128), ("fine", 64)):
        parts = [read(Path(folder) / run / f"dac_{kind}.txt", [f"{kind}_ua"])
                 for run, kind, _, _ in DAC_SWEEPS if kind == name]
        codes = np.concatenate([part[0] for part in parts])
        vectors = {f"{name}_ua": np.concatenate([part[1][f"{name}_ua"] for part in parts])}
        if codes.size != count or np.any(np.abs(codes - np.arange(count)) > 1e-6):
            raise BenchError(f"the DAC sweep holds {codes.size} {name} codes, not 0 to {count - 1}")
        tables[name] = [round(float(value) * 1e-6, 12) for value in vectors[f"{name}_ua"]]
    return tables


def dac_current(table, code):
    coarse, fine = code
    return table["coarse"][coarse] + table["fine"][fine] - table["fine"][DAC_FINE_AT]


# RING

def ring_point_run(settings, code, pump=False, loaded=False):
    """The ring block at one code. The model's points load the phase buffers with capacitors in place of the slices and
    retimer (doc/notes/model-ring-phase-load.md), and the check at the handed codes with the slices and retimer."""
    load = ROOT / "spice" / ("phase_load.sp" if loaded else "phase_load_caps.sp")
    parameters = f".param coarse={code[0]} fine={code[1]} pump={int(pump)}\n.include \"{load}\"\n"
    name = f"ring_c{code[0]}_f{code[1]}" + "_pump" * pump + "_loaded" * loaded
    return name, ngspice.deck_from_file(settings, "ring_point.sp"), {"ring_point.param": parameters}


def window_frequency(edges, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise BenchError(f"{inside.size} ph0 edges between {start:g} and {stop:g} s, at least 3 needed")
    return (inside.size - 1) / (inside[-1] - inside[0])


def ring_point_result(folder, name, vdd, pump=False):
    time, vectors = read(Path(folder) / name / "ring_point.txt", ["ph0"])
    # The first rising edge of ph0 belongs to the ring's start.
    edges = measure.crossings(time, vectors["ph0"], vdd / 2, 1)
    if edges.size < 2:
        raise BenchError(f"{name}: ph0 has {edges.size} rising edges")
    settled = edges[1]
    if not pump:
        return {"hz": window_frequency(edges, settled, time[-1])}
    base = window_frequency(edges, settled, PUMP_UP_AT)
    up = window_frequency(edges, PUMP_UP_AT + PUMP_SETTLE, PUMP_DN_AT)
    down = window_frequency(edges, PUMP_DN_AT + PUMP_SETTLE, time[-1])
    return {"hz": base, "pump_up_frac": up / base - 1, "pump_dn_frac": 1 - down / base}


def code_near(table, points, target=RING_TARGET_HZ):
    """The code whose DAC current puts the ring nearest target, from f = I / (a + b I) through the points."""
    currents = np.array([dac_current(table, code) for code, _ in points])
    hz = np.array([value for _, value in points])
    # 1 / f = a / I + b
    (a, b), *_ = np.linalg.lstsq(np.column_stack([1 / currents, np.ones_like(currents)]), 1 / hz, rcond=None)
    wanted = a / (1 / target - b)
    best = None
    for coarse in range(128):
        for fine in (24, 32, 40):
            error = abs(dac_current(table, (coarse, fine)) - wanted)
            if best is None or error < best[0]:
                best = (error, (coarse, fine))
    return best[1]


# FIT

def measure_blocks(settings, folder, common_mode=0.8, jobs=JOBS, niceness=0):
    """Every block measurement of the model at the corner, and the fit made from them (a dict for BlockFit)."""
    vdd = settings["vdd"]
    rings = [ring_point_run(settings, code) for code in SPREAD_CODES]
    dacs = dac_runs(settings)
    first = [*dacs, *rings, ctle_step_run(settings, common_mode), detector_run(settings)]
    needed = {name for name, _, _ in [*dacs, *rings]}
    found = {}

    def pump_run(ended):
        # The pump run starts at the lock point once the DAC sweeps and the ring points are in, beside the CTLE step.
        if found or not needed <= ended:
            return []
        table = dac_result(folder)
        points = [(code, ring_point_result(folder, name, vdd)["hz"])
                  for code, (name, _, _) in zip(SPREAD_CODES, rings)]
        found.update(table=table, points=points, code=code_near(table, points))
        found["run"] = ring_point_run(settings, found["code"], pump=True)
        return [found["run"]]

    ngspice.run_all(folder, first, jobs, niceness, follow=pump_run)
    if not found:
        raise BenchError("the DAC sweeps and ring points ended without the pump run")
    table, points, lock_code = found["table"], found["points"], found["code"]
    lock = ring_point_result(folder, found["run"][0], vdd, pump=True)
    points.append((lock_code, lock["hz"]))

    step_response, step_figures = ctle_step_result(folder)
    detector = detector_result(folder)
    fit = {
        "corner": settings["SIGNOFF_CORNER"],
        "source": (f"model bench block runs at {settings['SIGNOFF_CORNER']} on the schematic: ring_point.sp at "
                   f"{len(points)} codes, dac_sweep.sp, ctle_step.sp (kickback taken out, tail past "
                   f"{step_figures['ctle_step_run_ns']:.0f} ns extended by its fitted pole), detector_pulse.sp"),
        "ring_points": [[code[0], code[1], hz] for code, hz in points],
        "dac_current_a": table,
        "pump_up_frac": lock["pump_up_frac"],
        "pump_dn_frac": lock["pump_dn_frac"],
        "pulse_width_s": {"0.02": detector["updn_width_20mv_ps"] * 1e-12,
                          "0.2": detector["updn_width_full_ps"] * 1e-12},
        "detector_delay_s": detector["clk_to_updn_ps"] * 1e-12,
        "step_response": step_response,
    }
    figures = dict(step_figures, lock_point_coarse=lock_code[0], lock_point_fine=lock_code[1],
                   pump_up_pct=lock["pump_up_frac"] * 100, pump_dn_pct=lock["pump_dn_frac"] * 100,
                   updn_width_20mv_ps=detector["updn_width_20mv_ps"],
                   updn_width_full_ps=detector["updn_width_full_ps"], detector_delay_ps=detector["clk_to_updn_ps"])
    for code, hz in points:
        figures[f"ring_mhz_c{code[0]}_f{code[1]}"] = hz / 1e6
    return fit, figures
