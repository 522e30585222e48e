import subprocess

import numpy as np
import pytest

from benches import lane, ngspice, stimulus

VDD = 1.2
STEP = 10e-12
SUPPLY_CURRENT = -10e-3
LATENCY_BITS = 7
FIRST_WORD = 3e-9
EYE_DELAY_UI = 3
EYE_AMPLITUDE = 0.15
RING_PERIOD = 2e-9
PHASE_STEP = 0.4e-9         # between neighbouring slices' data clocks


def synthetic_lane(bits, locked_from_word=10, flip=None, drift=25e-12, stale_slice=None):
    """Waveforms of an ideal lane: words of the sent bits after a fixed latency, a word clock that drifts by drift
    a word until lock and holds after it, UP votes until lock, then alternation. Each slice's pulses start 100 ps
    after its neighbour's data clock, those of stale_slice 100 ps after its own."""
    words = (len(bits) - LATENCY_BITS) // 10 - 2
    time = np.arange(0.0, FIRST_WORD + (words + 2) * lane.WORD_PERIOD, STEP)
    index = np.arange(words + 2)
    edges = FIRST_WORD + index * lane.WORD_PERIOD + drift * np.minimum(index, locked_from_word)
    clock = np.zeros_like(time)
    for edge in edges:
        clock[(time >= edge) & (time < edge + lane.WORD_PERIOD / 2)] = VDD
    vectors = {"clk_word": clock}

    word_index = np.floor((time - FIRST_WORD - 0.3e-9) / lane.WORD_PERIOD).astype(int)
    for k in range(10):
        level = np.zeros_like(time)
        valid = (word_index >= 0) & (word_index < words)
        positions = word_index[valid] * 10 + k + LATENCY_BITS
        values = np.asarray(bits)[positions].astype(float)
        if flip is not None:
            values[positions == flip] = 1 - values[positions == flip]
        level[valid] = values * VDD
        vectors[f"data{k}"] = level
        vectors[f"edge{k}"] = level.copy()

    phase_in_word = (time - FIRST_WORD) % lane.WORD_PERIOD
    word_of_time = np.floor((time - FIRST_WORD) / lane.WORD_PERIOD).astype(int)
    for k in range(5):
        rise = PHASE_STEP * (k + (0.25 if k == stale_slice else 1.25))
        in_pulse = (phase_in_word > rise) & (phase_in_word < rise + 0.4e-9)
        vectors[f"ph{2 * k}"] = np.where((time - FIRST_WORD - PHASE_STEP * k) % RING_PERIOD < RING_PERIOD / 2, VDD, 0.0)
        up = np.zeros_like(time)
        down = np.zeros_like(time)
        early = (word_of_time >= 0) & (word_of_time < locked_from_word)
        late = word_of_time >= locked_from_word
        up[in_pulse & early] = VDD
        if k == 0:
            up[in_pulse & late & (word_of_time % 2 == 0)] = VDD
            down[in_pulse & late & (word_of_time % 2 == 1)] = VDD
        vectors[f"up{k}"] = up
        vectors[f"dn{k}"] = down

    bit_index = np.floor((time - lane.DATA_START) / lane.UI).astype(int) - EYE_DELAY_UI
    inside = (bit_index >= 0) & (bit_index < len(bits))
    difference = np.zeros_like(time)
    difference[inside] = np.where(np.asarray(bits)[bit_index[inside]] == 1, EYE_AMPLITUDE, -EYE_AMPLITUDE)
    vectors["outp"] = 0.8 + difference / 2
    vectors["outn"] = 0.8 - difference / 2
    vectors["charge"] = SUPPLY_CURRENT * time
    return time, vectors


@pytest.fixture(scope="module")
def bits():
    return stimulus.prbs7(3 * 127)


def test_clean_lane_has_no_errors(bits):
    time, vectors = synthetic_lane(bits)
    results = lane.analyse({"vdd": VDD}, time, vectors, bits)
    assert results["errors"] == 0
    assert results["bits"] >= 127
    # the clock drifts 25 ps a word up to word 10, so from word 7 every window of 16 words spans at most 75 ps,
    # under the 100 ps bound, and from word 6 exactly 100 ps
    assert results["hold_word"] == 7
    assert results["energy_pj_bit"] == pytest.approx(-SUPPLY_CURRENT * VDD * lane.UI * 1e12, rel=1e-3)
    assert results["ctle_eye_mv"] == pytest.approx(2 * EYE_AMPLITUDE * 1e3, rel=1e-3)
    assert results["channel_delay_ui"] == EYE_DELAY_UI


@pytest.mark.parametrize("stale_slice", [3, 4])
def test_stale_votes_are_counted_from_the_third_word(bits, stale_slice):
    assert lane.analyse({"vdd": VDD}, *synthetic_lane(bits), bits)["early_votes"] == 0
    # the slice votes UP once a word until word 10, and words 0 and 1 lie before the count starts
    results = lane.analyse({"vdd": VDD}, *synthetic_lane(bits, stale_slice=stale_slice), bits)
    assert results["early_votes"] == 8


def test_one_flipped_bit_is_one_error(bits):
    flip = LATENCY_BITS + 10 * 30 + 4
    time, vectors = synthetic_lane(bits, flip=flip)
    results = lane.analyse({"vdd": VDD}, time, vectors, bits)
    assert results["errors"] == 1


def test_later_lock_compares_fewer_bits(bits):
    early = lane.analyse({"vdd": VDD}, *synthetic_lane(bits, locked_from_word=10), bits)
    late = lane.analyse({"vdd": VDD}, *synthetic_lane(bits, locked_from_word=20), bits)
    assert late["hold_word"] == 17
    assert early["bits"] - late["bits"] == 100


def test_comparison_waits_for_the_data(bits):
    # a clock that holds from the first word still compares nothing before the data can have arrived
    results = lane.analyse({"vdd": VDD}, *synthetic_lane(bits, locked_from_word=0), bits)
    assert results["hold_word"] == 3
    assert results["errors"] == 0


def test_loop_that_never_holds_phase_fails(bits):
    time, vectors = synthetic_lane(bits, locked_from_word=10_000)
    with pytest.raises(lane.BenchError):
        lane.analyse({"vdd": VDD}, time, vectors, bits)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(lane.BenchError):
        lane.settings_for_run()


def test_ideal_element_in_a_cell_fails(tmp_path):
    cell = tmp_path / "cells.sp"
    cell.write_text(".subckt tatrec_term inp inn outp outn cal_zero vdd vss\nr1 inp inn 100\n.ends\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(f'.include "{cell}"\n')
    with pytest.raises(lane.BenchError):
        lane.check_transistors(netlist)


HEADER = """.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.temp 110
.param vdd=1.14
"""


def test_header_of_the_corner_passes():
    ngspice.check_corner(HEADER, "ss", "110", 1.14)


@pytest.mark.parametrize("process, temperature, vdd", [("tt", "110", 1.14), ("ss", "27", 1.14), ("ss", "110", 1.2),
                                                       ("ss", "", 1.14)])
def test_header_of_another_corner_fails(process, temperature, vdd):
    with pytest.raises(lane.BenchError):
        ngspice.check_corner(HEADER, process, temperature, vdd)


@pytest.fixture
def environment(monkeypatch, tmp_path):
    """settings_for_run with the corner's header written out; returns the header's path."""
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    monkeypatch.setattr(lane.ngspice, "settings_from_environment", lambda: {"SIGNOFF_HEADER": str(header)})
    for name in ("SIGNOFF_CODE_OFFSET", "SIGNOFF_IN_DECK", "SIGNOFF_RING_DELAY_PS"):
        monkeypatch.delenv(name, raising=False)
    return header


@pytest.mark.parametrize("text, offset", [("1.0", 1), ("-1", -1), ("0", 0)])
def test_code_offset_as_signoff_hands_it_on(environment, monkeypatch, text, offset):
    monkeypatch.setenv("SIGNOFF_CODE_OFFSET", text)
    assert lane.settings_for_run()["code_offset"] == offset


def test_code_offset_between_steps_fails(environment, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CODE_OFFSET", "0.5")
    with pytest.raises(ngspice.BenchError):
        lane.settings_for_run()


def test_nominal_run_keeps_the_handed_codes(environment):
    settings = lane.settings_for_run()
    assert not settings["mismatch"] and not settings["in_deck"]
    assert settings["ring_start"] == lane.RING_START


def test_mismatch_header_asks_for_the_in_deck_trim(environment):
    environment.write_text(HEADER.replace("mos_ss\n", "mos_ss_mismatch\n"))
    assert lane.settings_for_run()["mismatch"]


def test_ring_delay_moves_the_ring_start(environment, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RING_DELAY_PS", "200.0")
    assert lane.settings_for_run()["ring_start"] == pytest.approx(lane.RING_START + 200e-12)


# IN-DECK RING PROBE

PROBE = lane.RingProbe(fine_lsb=4e-4, hold_fast=5.5e-3, hold_slow=5.8e-3, trim=True)
SETTINGS = {"vdd": 1.14, "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


def test_nominal_deck_has_no_probe(bits):
    deck = lane.lane_deck(SETTINGS, (67, 20), bits, 0.8)
    assert "in_deck_probe" not in deck and "alterparam" not in deck and "td=" not in deck
    assert "vcoarse0 coarse0_src 0 dc 1.1400" in deck


def test_probe_deck_parks_the_driver_and_moves_the_codes(bits):
    deck = lane.lane_deck(SETTINGS, (67, 20), bits, 0.8, probe=PROBE)
    assert ".param coarse=67 fine=20 cp_on=0 tdata=1" in deck
    assert deck.count(") td={tdata}") == 2
    assert "vcoarse6 coarse6_src 0 dc {vdd*bit(coarse,64)}" in deck
    assert "vcp_en cp_en_src 0 dc {vdd*cp_on}" in deck
    control = deck[deck.index(".control"):]
    assert control.index("in_deck_probe") < control.index(f"alterparam tdata = {lane.DATA_START:.4e}")
    assert control.index("alterparam cp_on = 1") < control.rindex("tran ")


def probe_log(error_at_handed, lsb, probe=PROBE, code=(67, 20)):
    """Runs the probe's control lines on a clock whose period follows the codes, error_at_handed fast at the handed
    codes and lsb per fine unit, and returns ngspice's output."""
    lines = lane.probe_control(1.14, code, probe)
    deck = ["* in-deck probe on a code-driven clock", f".param coarse={code[0]} fine={code[1]}",
            f".param period={{4n/({1 + error_at_handed} + {lsb}*((coarse*16 + fine) - {code[0] * 16 + code[1]}))}}",
            "vclock clk_word 0 pulse(0 1.14 0 50p 50p {period/2 - 50p} {period})", "rclock clk_word 0 1k",
            ".control", *lines, ".endc", ".end", ""]
    result = subprocess.run(["ngspice", "-b"], input="\n".join(deck), capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def test_probe_trims_coarse_then_fine():
    probes = lane.probe_results(probe_log(0.02, 4.5e-4))
    assert probes[0][:2] == (67, 20) and probes[0][2] == pytest.approx(0.02, rel=1e-3)
    assert probes[1][0] == 64 and probes[2][0] == 64
    assert len(probes) == 3 and abs(probes[-1][2]) <= PROBE.hold_fast / 3


def test_probe_keeps_codes_within_a_third_of_the_hold_range():
    probes = lane.probe_results(probe_log(0.001, 4e-4))
    assert probes == [(67, 20, pytest.approx(0.001, rel=1e-3))]


def test_probe_without_trim_measures_once():
    probe = PROBE._replace(trim=False)
    probes = lane.probe_results(probe_log(0.02, 4e-4, probe))
    assert len(probes) == 1 and probes[0][:2] == (67, 20)


def test_probe_past_the_coarse_range_fails():
    with pytest.raises(lane.BenchError, match="out of range"):
        lane.probe_results(probe_log(-0.2, 4e-4, code=(126, 40)))


def test_log_without_probe_fails():
    with pytest.raises(lane.BenchError):
        lane.probe_results("tran done\n")


# WORD CLOCK WANDER

def test_wander_and_pull_in_of_a_clock_that_settles():
    period = lane.WORD_PERIOD
    offsets = np.array([-200, -150, -100, -50, 10, -10, 10, -10, 10, -10]) * 1e-12
    edges = 3e-9 + period * np.arange(offsets.size) + offsets
    wander, pull_in = lane.clock_wander(edges, edges[4], edges[-1], arrival=3e-9)
    assert wander == pytest.approx(20e-12)
    # -50 ps is within 40 ps of the settled mean only from the fifth edge, 4 word periods after arrival
    assert pull_in == int(np.ceil((edges[4] - 3e-9) / lane.UI))


def test_clock_that_never_settles_fails():
    edges = 3e-9 + lane.WORD_PERIOD * np.arange(10) + np.array([0, 100, 0, 100, 0, 100, 0, 100, 0, 100]) * 1e-12
    with pytest.raises(lane.BenchError):
        lane.clock_wander(edges, edges[0], edges[-1], arrival=3e-9, band=20e-12)


# CALIBRATION ZERO AND TRIMS

def test_trim_lines_decoded_from_sign_and_magnitude():
    plus = lane.trim_lines("edge3", 5)
    assert [plus[f"edge3_cap{bit}"] for bit in range(6)] == [0, 1, 0, 1, 1, 1]
    assert all(plus[f"edge3_cap{bit}_b"] == 1 for bit in range(6))
    minus = lane.trim_lines("data0", -34)
    assert [minus[f"data0_cap{bit}_b"] for bit in range(6)] == [1, 0, 1, 1, 1, 0]
    assert all(minus[f"data0_cap{bit}"] == 1 for bit in range(6))


def test_trim_past_the_range_fails():
    with pytest.raises(lane.BenchError):
        lane.trim_lines("data1", 64)


def test_lane_deck_holds_the_zero_off_and_every_trim_at_zero():
    lines = lane.control_sources(1.2, (64, 32), boost=3, cp_en=1)
    levels = {line.split()[0][1:]: line.split()[-1] for line in lines if line.startswith("v") and " dc " in line}
    assert levels["cal_zero"] == "0.0000"
    trims = [name for name in levels if "_cap" in name]
    assert len(trims) == 120 and all(levels[name] == "1.2000" for name in trims)
    ports = lane.lane_instance().split()
    assert all(name in ports for name in trims + ["cal_zero"])


def test_lane_instance_follows_the_lane_subcircuit_ports():
    text = (lane.ROOT / "spice" / "tatrec_lane.sp").read_text().replace("\n+", " ")
    header = next(line for line in text.splitlines() if line.startswith(".subckt tatrec_lane "))
    ports = header.split()[2:]
    instance = lane.lane_instance().split()[1:-1]
    assert len(instance) == len(ports)
    assert [p for p in instance if p != "0"] == [p for p in ports if p != "vss"]
