import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "spice" / "ringstep.sp"

# ph0 as a smooth square wave whose phase jumps by s1 at t1 and by s2 at t2, while its period changes too.
# The steps and periods follow the case codes, so that each change has its own known answer.
SYNTHETIC = """
.param vdd=1.2 period0=2n start=0.9n
.param s1={{({scale})*(f0-30)*1p + ({offset})*(c0-60)*1p}} s2={{({second})*(f2-f1)*20p}}
.param period1={{period0*(1 + 0.003*(f1-f0))}} period2={{period1*(1 - 0.002*(f2-f1))}}
bph0 ph0 0 v = time < {stop} ? {amplitude}*vdd/2*(1 + tanh(3*sin(2*pi*(
+ time < t1 ? (time-start)/period0 :
+ time < t2 ? (t1-start)/period0 + (time-t1+s1)/period1 :
+ (t1-start)/period0 + (t2-t1+s1)/period1 + (time-t2+s2)/period2)))) : 0
"""


def cases():
    text = DECK.read_text()
    codes = {name: [int(v) for v in values.split()]
             for name, values in re.findall(r"(?m)^compose (\w+) values ([\d ]+)$", text)}
    first = re.search(r"(?m)^set first = \( (.*) \)$", text).group(1).split()
    second = re.search(r"(?m)^set second = \( (.*) \)$", text).group(1).split()
    return first, second, codes


def run(tmp_path, scale=1, offset=0, second=1, stop="1", amplitude=1):
    deck = DECK.read_text()
    deck = re.sub(r"(?m)^\.include .*\n", "", deck)
    deck, count = re.subn(r"(?ms)^xring .*?ring_fixture\nxload .*?phase_caps\n", "", deck)
    assert count == 1
    source = SYNTHETIC.format(scale=scale, offset=offset, second=second, stop=stop, amplitude=amplitude)
    deck = deck.replace("* RING BLOCK\n", "* RING BLOCK\n" + source)
    (tmp_path / "ringstep.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "ringstep.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
    return {name: float(value) for name, value in figures.items()}, result.stdout


def expected(scale, offset, second):
    first_names, second_names, codes = cases()
    answer = {}
    for k, name in enumerate(first_names):
        answer[f"step_{name}_ps"] = scale * (codes["f0s"][k] - 30) + offset * (codes["c0s"][k] - 60)
        if codes["twice"][k]:
            answer[f"step_{second_names[k]}_ps"] = second * (codes["f2s"][k] - codes["f1s"][k]) * 20
    return answer


@pytest.mark.parametrize("scale, offset", [(1, 0), (0, 3)])
def test_steps_and_worst_have_known_answers(tmp_path, scale, offset):
    figures, _ = run(tmp_path, scale=scale, offset=offset)
    answer = expected(scale, offset, 1)
    assert len(answer) == 18
    for name, value in answer.items():
        assert figures[name] == pytest.approx(value, abs=0.5), name
    worst = max(abs(value) for value in answer.values())
    assert figures["worst_step_ps"] == pytest.approx(worst, abs=0.5)


def test_worst_is_the_largest_magnitude_in_either_order(tmp_path):
    # With scale 1 the largest step comes first and is positive; with offset 3 it comes last, from coarse 112.
    early, _ = run(tmp_path, scale=1)
    late, _ = run(tmp_path, scale=0, offset=3)
    assert early["worst_step_ps"] == pytest.approx(27, abs=0.5)
    assert early["step_recentre_63_64_ps"] > 0
    assert late["worst_step_ps"] == pytest.approx(156, abs=0.5)
    assert late["step_recentre_112_111_ps"] > 0
    assert late["step_recentre_15_16_ps"] < 0


def test_ring_that_stops_withholds_the_worst_step(tmp_path):
    figures, output = run(tmp_path, stop="18n")
    assert "worst_step_ps" not in figures
    assert "could not be measured" in output
    assert "step_recentre_63_64_ps" in figures
    assert "step_fine_41_40_ps" not in figures


def test_clock_that_never_crosses_half_supply_measures_nothing(tmp_path):
    figures, output = run(tmp_path, amplitude=0.4)
    assert not any(name.startswith("step_") for name in figures)
    assert "worst_step_ps" not in figures
    assert "18 changes could not be measured" in output
