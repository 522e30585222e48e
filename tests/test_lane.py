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


def synthetic_lane(bits, locked_from_word=10, flip=None, drift=25e-12):
    """Waveforms of an ideal lane: words of the sent bits after a fixed latency, a word clock that drifts by drift
    a word until lock and holds after it, UP votes until lock, then alternation."""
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
    in_pulse = (phase_in_word > 0.5e-9) & (phase_in_word < 0.9e-9)
    word_of_time = np.floor((time - FIRST_WORD) / lane.WORD_PERIOD).astype(int)
    for k in range(5):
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
    cell.write_text(".subckt tatrec_term inp inn vss\nr1 inp inn 100\n.ends\n")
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


@pytest.mark.parametrize("text, offset", [("1.0", 1), ("-1", -1), ("0", 0)])
def test_code_offset_as_signoff_hands_it_on(monkeypatch, text, offset):
    monkeypatch.setattr(lane.ngspice, "settings_from_environment", lambda: {})
    monkeypatch.setenv("SIGNOFF_CODE_OFFSET", text)
    assert lane.settings_for_run()["code_offset"] == offset


def test_code_offset_between_steps_fails(monkeypatch):
    monkeypatch.setattr(lane.ngspice, "settings_from_environment", lambda: {})
    monkeypatch.setenv("SIGNOFF_CODE_OFFSET", "0.5")
    with pytest.raises(ngspice.BenchError):
        lane.settings_for_run()
