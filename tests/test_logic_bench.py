import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

import logic  # noqa: E402


def test_every_case_is_found_once():
    names = logic.case_names()
    assert len(names) == len(set(names)) == 31
    ring_range = {f"ring_mid_{ratio}{loss}" for ratio in (60, 147, 160) for loss in ("", "_loss")}
    assert ring_range <= set(names)
    assert names[0] == "lock_tt"
    assert set(logic.ALONE) <= set(names)


def test_groups_hold_every_case_once_with_the_long_ones_alone():
    names = logic.case_names()
    groups = logic.case_groups(names)
    assert len(groups) == logic.GROUPS
    assert sorted(name for group in groups for name in group) == sorted(names)
    for name in logic.ALONE:
        assert [name] in groups


def test_a_short_list_makes_fewer_groups():
    assert logic.case_groups(["registers", "fine_phases_ss"]) == [["fine_phases_ss"], ["registers"]]


def test_a_case_written_otherwise_fails(tmp_path, monkeypatch):
    (tmp_path / "cases.py").write_text("@cocotb.test()\nasync def one(dut):\n    pass\n\n"
                                       "@cocotb.test(timeout_time=1)\nasync def two(dut):\n    pass\n")
    monkeypatch.setattr(logic, "TB", tmp_path)
    with pytest.raises(logic.BenchError):
        logic.case_names()
