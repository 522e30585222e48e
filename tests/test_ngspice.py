import os

import pytest

from benches import ngspice
from benches.ngspice import BenchError

HEADER = """.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch
.temp 110
.param vdd=1.14
"""


def test_project_includes_become_absolute():
    text = ngspice.project_includes('.include spice/ring_fixture.sp\n.include "spice/code_sources.sp"\n'
                                    '.include ring_point.param\n')
    lines = text.splitlines()
    assert lines[0] == f'.include "{ngspice.ROOT / "spice/ring_fixture.sp"}"'
    assert lines[1] == f'.include "{ngspice.ROOT / "spice/code_sources.sp"}"'
    assert lines[2] == ".include ring_point.param"


def test_deck_keeps_its_title_first(tmp_path):
    settings = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice"}
    text = ngspice.deck_from_file(settings, "ring_point.sp")
    lines = text.splitlines()
    assert lines[0].startswith("TATREC ring block at one code")
    assert lines[1:3] == ['.include "/h.spice"', '.include "/n.spice"']


def test_missing_deck_fails():
    with pytest.raises(BenchError):
        ngspice.deck_from_file({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}, "nokit_deck.sp")


def test_mismatch_header_of_the_corner_passes():
    ngspice.check_corner(HEADER, "ss", "110", 1.14)
    with pytest.raises(BenchError):
        ngspice.check_corner(HEADER, "tt", "110", 1.14)


def test_figures_of_a_log():
    log = "Note: something\nfmin_mhz = 246.469\nta_lo               =  5.245797e-09\nname = text\n"
    assert ngspice.figures(log) == {"fmin_mhz": 246.469, "ta_lo": 5.245797e-09}


def test_failing_run_among_good_ones_fails(tmp_path):
    good = "good\nv1 a 0 1\nr1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"
    bad = "bad\n.include nokit_models.lib\nv1 a 0 1\nr1 a 0 1\n.control\nop\n.endc\n.end\n"
    ngspice.spiceinit(tmp_path)
    logs = ngspice.run_all(tmp_path, [("one", good, {}), ("two", good, {})], jobs=2)
    assert set(logs) == {"one", "two"}
    with pytest.raises(BenchError, match="three"):
        ngspice.run_all(tmp_path, [("one", good, {}), ("three", bad, {})], jobs=2)


def test_named_runs_are_niced(tmp_path):
    deck = "niceness\nv1 a 0 1\nr1 a 0 1\n.control\nop\nshell nice | tee niceness.txt\n.endc\n.end\n"
    ngspice.spiceinit(tmp_path)
    ngspice.run_all(tmp_path, [("low", deck, {}), ("plain", deck, {})], jobs=2, niceness={"low": 5})
    own = os.nice(0)
    assert int((tmp_path / "low" / "niceness.txt").read_text()) == min(own + 5, 19)
    assert int((tmp_path / "plain" / "niceness.txt").read_text()) == own


GOOD = "good\nv1 a 0 1\nr1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"


def test_follow_starts_a_run_once_its_inputs_ended(tmp_path):
    seen = []

    def follow(ended):
        seen.append(set(ended))
        return [("three", GOOD, {})] if {"one", "two"} <= ended and "three" not in ended and len(seen) == 2 else []

    ngspice.spiceinit(tmp_path)
    logs = ngspice.run_all(tmp_path, [("one", GOOD, {}), ("two", GOOD, {})], jobs=2, follow=follow)
    assert set(logs) == {"one", "two", "three"}
    assert seen[-1] == {"one", "two", "three"}


def test_follow_that_fails_fails_the_runs(tmp_path):
    def follow(ended):
        raise BenchError("no lock point")

    ngspice.spiceinit(tmp_path)
    with pytest.raises(BenchError, match="no lock point"):
        ngspice.run_all(tmp_path, [("one", GOOD, {}), ("two", GOOD, {})], jobs=1, follow=follow)
    assert (tmp_path / "two" / "two.log").exists()
