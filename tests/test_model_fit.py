import copy
import importlib.util
import json
from pathlib import Path

import pytest

from model.fit import REQUIRED, BlockFit, FitError

CASES = Path(__file__).parent / "cases"
CORNERS = ("tt", "ss", "ff")


def provisional(corner="tt"):
    return json.loads((CASES / f"provisional_fit_{corner}.json").read_text())


def generator():
    spec = importlib.util.spec_from_file_location("provisional_fits", CASES / "provisional_fits.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# PROVISIONAL FITS

@pytest.mark.parametrize("corner", CORNERS)
def test_provisional_fit_loads_and_says_what_it_is(corner):
    fit = BlockFit.from_json(CASES / f"provisional_fit_{corner}.json")
    assert fit.corner == corner
    assert fit.source.startswith("provisional, typed in from")
    assert "provisional_fits.py" in fit.source
    assert fit.code_step_s is None
    assert fit.sampler_offsets_v == [0.0] * 10


@pytest.mark.parametrize("corner", CORNERS)
def test_provisional_fit_equals_its_generator(corner):
    assert (CASES / f"provisional_fit_{corner}.json").read_text() == generator().text(corner)


def test_provisional_figures_are_typed_in_right():
    tt = BlockFit.from_json(CASES / "provisional_fit_tt.json")
    assert tt.pulse_width_s == {0.02: 322e-12, 0.2: 369e-12}
    assert tt.pump_up_frac == pytest.approx(4.8 / 400)
    assert tt.pump_dn_frac == pytest.approx(5.3 / 400)
    assert tt.detector_delay_s == pytest.approx(599e-12)
    assert [66, 28] in [[coarse, fine] for coarse, fine, _ in tt.ring_points]


# FIELDS

@pytest.mark.parametrize("name", REQUIRED)
def test_missing_field_fails(name):
    data = provisional()
    del data[name]
    with pytest.raises(FitError, match=name):
        BlockFit.from_dict(data)


def test_optional_fields_default():
    data = provisional()
    del data["code_step_s"], data["sampler_offsets_v"]
    fit = BlockFit.from_dict(data)
    assert fit.code_step_s is None
    assert fit.sampler_offsets_v == [0.0] * 10


GARBLED = [
    ("pump_up_frac", "0.012"),
    ("pump_dn_frac", -0.3),
    ("pump_up_frac", True),
    ("detector_delay_s", 599),
    ("corner", ""),
    ("ring_points", [[64, 32, 5e8]]),
    ("ring_points", [[64, 32, 5e8], [128, 0, 6e8]]),
    ("ring_points", [[0, 0, 5e8], [127, 63, 4e8]]),
    ("ring_points", [[0, 0, 2.5e8], [64, 32], [127, 63, 6.8e8]]),
    ("pulse_width_s", {"0.02": 3e-10}),
    ("pulse_width_s", {"20mV": 3e-10, "0.2": 3.5e-10}),
    ("pulse_width_s", {"0.02": 4e-10, "0.2": 3e-10}),
    ("sampler_offsets_v", [0.0] * 9),
    ("sampler_offsets_v", [0.0] * 9 + ["x"]),
    ("code_step_s", {"fine": 1e-11}),
    ("code_step_s", {"worst": 2e-11, "carry": 1e-11}),
    ("code_step_s", {"worst": 1e-11, "fine": 2e-11}),
    ("code_step_s", -5e-12),
    ("dac_current_a", {"coarse": [1e-4] * 128}),
    ("dac_current_a", {"coarse": [1e-4] * 127, "fine": [1e-4] * 64}),
    ("dac_current_a", {"coarse": [1e-4] * 127 + [-1e-4], "fine": [1e-4] * 64}),
]


@pytest.mark.parametrize("name, value", GARBLED)
def test_garbled_field_fails(name, value):
    data = provisional()
    data[name] = value
    with pytest.raises(FitError):
        BlockFit.from_dict(data)


def test_garbled_step_response_fails():
    base = provisional()["step_response"]
    cases = [
        dict(base, dt_s=0),
        dict(base, t0_s=1.0),
        dict(base, volts=base["volts"][:5]),
        dict(base, volts=base["volts"][:100] + [float("nan")] + base["volts"][101:]),
        {key: value for key, value in base.items() if key != "t0_s"},
        dict(base, extra=1),
    ]
    for step in cases:
        data = provisional()
        data["step_response"] = step
        with pytest.raises(FitError):
            BlockFit.from_dict(data)


def test_unknown_field_fails():
    data = provisional()
    data["pump_frac"] = 0.01
    with pytest.raises(FitError, match="pump_frac"):
        BlockFit.from_dict(data)


def test_unreadable_fit_fails(tmp_path):
    with pytest.raises(FitError):
        BlockFit.from_json(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text((CASES / "provisional_fit_tt.json").read_text()[:-40])
    with pytest.raises(FitError):
        BlockFit.from_json(broken)


def test_round_trip():
    fit = BlockFit.from_json(CASES / "provisional_fit_ss.json")
    again = BlockFit.from_dict(copy.deepcopy(fit.to_dict()))
    assert again == fit
