import random
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import harness  # noqa: E402
import logic  # noqa: E402
from cases import RecentreLog, sample_age_ns  # noqa: E402
from model.loop import prbs7, training  # noqa: E402

RTL = ROOT / "rtl"


def simulate(tmp_path, text, *modules):
    bench = tmp_path / "bench.sv"
    bench.write_text(text)
    binary = tmp_path / "bench.vvp"
    sources = [str(RTL / f"{module}.sv") for module in modules]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), *sources], check=True,
                   capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    printed = {}
    for line in run.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            printed[name] = int(value)
    assert "errors" in printed, run.stdout
    return printed


# PRESET ARITHMETIC

def preset_reference(error_sum, intervals, fine_lsb):
    """Fine code for a ring error_sum / (10 intervals) off, one step being fine_lsb / 1000 %."""
    error = error_sum / (10 * intervals)
    steps = int(abs(error) / (fine_lsb * 1e-5) + 0.5)
    return max(0, 32 - steps) if error_sum > 0 else min(63, 32 + steps)


PRESET_BENCH = """`timescale 1ns/1ps
module bench;
  logic clk = 0, rst_n = 0, start = 0, done;
  logic signed [11:0] error_sum;
  logic [7:0] intervals, fine_lsb;
  logic [5:0] fine;
  int errors = 0;
  tatrec_preset dut (.clk_ctrl(clk), .rst_n(rst_n), .start(start), .error_sum(error_sum),
                     .intervals(intervals), .fine_lsb(fine_lsb), .done(done), .fine(fine));
  always #4 clk = ~clk;
  task check(int sum, int count, int lsb, int wanted);
    @(negedge clk) begin error_sum = sum; intervals = count; fine_lsb = lsb; start = 1; end
    @(negedge clk) start = 0;
    wait (done);
    @(negedge clk) if (fine != wanted) errors++;
  endtask
  initial begin
    #10 rst_n = 1;
CHECKS
    $display("errors = %0d", errors);
    $finish;
  end
endmodule
"""


def preset_checks(cases):
    return PRESET_BENCH.replace("CHECKS", "\n".join(f"    check({s}, {n}, {l}, {w});" for s, n, l, w in cases))


def test_preset_reference_known_answers():
    # 10 samples over 128 intervals is 0.78 % fast, 19.5 steps of 0.04 %, rounded to 20
    assert preset_reference(10, 128, 40) == 12
    assert preset_reference(-10, 128, 40) == 52
    assert preset_reference(0, 128, 40) == 32
    assert preset_reference(200, 200, 40) == 0
    assert preset_reference(-200, 200, 40) == 63


def test_preset_rtl_matches_reference(tmp_path):
    cases = [(10, 128, 40), (-10, 128, 40), (0, 128, 40), (5, 100, 40), (-127, 127, 40), (3, 128, 40),
             (-33, 131, 40), (120, 98, 40), (-100, 110, 80), (7, 120, 25), (1, 213, 255), (-1, 213, 255)]
    cases = [(s, n, l, preset_reference(s, n, l)) for s, n, l in cases]
    assert simulate(tmp_path, preset_checks(cases), "tatrec_preset")["errors"] == 0


def test_preset_bench_sees_a_wrong_code(tmp_path):
    wrong = [(10, 128, 40, 13), (-10, 128, 40, 52)]
    assert simulate(tmp_path, preset_checks(wrong), "tatrec_preset")["errors"] == 1


# PRBS7 CHECKER

PRBS_BENCH = """`timescale 1ns/1ps
module bench;
  logic clk = 0, rst_n = 0, clear = 0, synced;
  logic [19:0] bits = 0;
  logic [15:0] errors;
  logic [19:0] words [WORDS];
  tatrec_prbs dut (.clk_ctrl(clk), .rst_n(rst_n), .bits(bits), .clear(clear), .synced(synced), .errors(errors));
  always #4 clk = ~clk;
  initial begin
LOADS
    #10 rst_n = 1;
    for (int i = 0; i < WORDS; i++) @(negedge clk) bits = words[i];
    repeat (4) @(negedge clk);
    $display("errors = %0d", errors);
    $display("synced = %0d", synced);
    $finish;
  end
endmodule
"""


def prbs_bench(bits):
    words = [sum(bit << k for k, bit in enumerate(bits[i:i + 20])) for i in range(0, len(bits) - 19, 20)]
    loads = "\n".join(f"    words[{i}] = 20'h{word:05x};" for i, word in enumerate(words))
    return PRBS_BENCH.replace("WORDS", str(len(words))).replace("LOADS", loads)


def test_prbs_checker_counts_each_error_once(tmp_path):
    bits = prbs7(127) * 16
    flips = [400, 407, 900, 1500, 1501, 1719]
    for position in flips:
        bits[position] ^= 1
    assert simulate(tmp_path, prbs_bench(bits), "tatrec_prbs")["errors"] == len(flips)


def test_prbs_checker_counts_nothing_on_the_training_pattern(tmp_path):
    printed = simulate(tmp_path, prbs_bench(training(2000)), "tatrec_prbs")
    assert (printed["errors"], printed["synced"]) == (0, 0)


# LINE TESTS

MONITOR_BENCH = """`timescale 1ns/1ps
module bench;
  logic clk = 0, rst_n = 0, restart = 0;
  logic [19:0] pair_data = 0;
  logic [2:0] edge_count;
  logic [4:0] edge_first, edge_last;
  logic spacing_ok, period_ok, moving, present, idle;
  logic [19:0] pairs [PAIRS];
  int spacing_pairs = 0, period_pairs = 0, present_pairs = 0;
  tatrec_monitor dut (.clk_ctrl(clk), .rst_n(rst_n), .pair_data(pair_data), .restart(restart),
                      .edge_count(edge_count), .edge_first(edge_first), .edge_last(edge_last),
                      .spacing_ok(spacing_ok), .period_ok(period_ok), .moving(moving), .present(present),
                      .idle(idle));
  always #4 clk = ~clk;
  initial begin
LOADS
    #10 rst_n = 1;
    for (int i = 0; i < PAIRS; i++) begin
      @(negedge clk) pair_data = pairs[i];
      if (i >= 8) begin
        spacing_pairs += spacing_ok;
        period_pairs  += period_ok;
        present_pairs += present;
      end
    end
    $display("errors = 0");
    $display("spacing = %0d", spacing_pairs);
    $display("period = %0d", period_pairs);
    $display("present = %0d", present_pairs);
    $display("counted = %0d", PAIRS - 8);
    $finish;
  end
endmodule
"""


def pattern_samples(ratio, count, phase=0.3, jitter_ui=0.0, seed=1):
    """Training pattern sampled by a ring at ratio times 500 MHz, with Gaussian edge jitter in UI."""
    rng = random.Random(seed)
    samples = []
    for index in range(count):
        time_ui = index / ratio + phase + rng.gauss(0.0, jitter_ui)
        samples.append(1 if int(time_ui) % 10 < 5 else 0)
    return samples


def monitor_counts(tmp_path, samples):
    words = [sum(bit << k for k, bit in enumerate(samples[i:i + 20])) for i in range(0, len(samples) - 19, 20)]
    loads = "\n".join(f"    pairs[{i}] = 20'h{word:05x};" for i, word in enumerate(words))
    bench = MONITOR_BENCH.replace("PAIRS", str(len(words))).replace("LOADS", loads)
    return simulate(tmp_path, bench, "tatrec_monitor")


@pytest.mark.parametrize("ratio", [0.6, 0.62, 0.8, 1.0, 1.25, 1.47, 1.6])
@pytest.mark.parametrize("jitter_ui", [0.0, 0.1])
def test_pattern_holds_spacing_across_the_ring_range(tmp_path, ratio, jitter_ui):
    printed = monitor_counts(tmp_path, pattern_samples(ratio, 4000, jitter_ui=jitter_ui))
    assert printed["spacing"] == printed["counted"]
    assert printed["present"] > printed["counted"] - 40


@pytest.mark.parametrize("phase", [0.0, 0.25, 0.5, 0.75])
def test_pattern_at_the_slow_end_holds_spacing_at_every_phase(tmp_path, phase):
    printed = monitor_counts(tmp_path, pattern_samples(0.6, 4000, phase=phase, jitter_ui=0.1))
    assert printed["spacing"] == printed["counted"]


@pytest.mark.parametrize("ratio", [0.5, 0.52, 1.8])
def test_pattern_outside_the_range_is_never_present(tmp_path, ratio):
    printed = monitor_counts(tmp_path, pattern_samples(ratio, 4000, jitter_ui=0.1))
    assert printed["present"] == 0


@pytest.mark.parametrize("word", [[1, 1, 0, 0, 0], [1, 0, 1, 0, 0], [0, 0, 0, 0, 0], [1, 1, 1, 1, 1]])
def test_dead_and_idle_lines_are_never_present(tmp_path, word):
    printed = monitor_counts(tmp_path, word * 800)
    assert (printed["spacing"], printed["present"]) == (0, 0)


def test_period_holds_only_at_ten_samples(tmp_path):
    assert monitor_counts(tmp_path, pattern_samples(1.0, 4000))["period"] == 192
    for ratio in (0.6, 0.9, 1.1, 1.6):
        assert monitor_counts(tmp_path, pattern_samples(ratio, 4000))["period"] == 0


# RESET TEST AND BENCH PARSING

def test_reset_test_passes(tmp_path):
    assert logic.run_reset(tmp_path) == {"unknown_outputs": 0, "wrong_outputs": 0}


@pytest.mark.parametrize("text", ["unknown_outputs = 0\n", "unknown_outputs = 0\nwrong_outputs = x\n",
                                  "unknown_outputs = 0\nunknown_outputs = 1\nwrong_outputs = 0\n", ""])
def test_reset_figures_refuse_garbled_output(text):
    with pytest.raises(logic.BenchError):
        logic.reset_figures(text)


def test_reset_figures_read_both_counts():
    assert logic.reset_figures("a\nwrong_outputs = 2\nunknown_outputs = 5\n") == {"unknown_outputs": 5,
                                                                                 "wrong_outputs": 2}


REPORT = """<?xml version='1.0' encoding='utf-8'?>
<testsuites><testsuite name="cases">
<testcase classname="cases" name="lock_tt" />
<testcase classname="cases" name="lock_ss"><failure message="model raised" /></testcase>
</testsuite></testsuites>
"""


def test_case_entries_keep_a_raised_case_as_a_failure(tmp_path):
    results, report = tmp_path / "cases.jsonl", tmp_path / "results.xml"
    results.write_text('{"case": "lock_tt", "failed": 0, "figures": {"lock_us_tt": 9.3}, "note": ""}\n')
    report.write_text(REPORT)
    entries = logic.case_entries(results, report)
    assert [(entry["case"], entry["failed"]) for entry in entries] == [("lock_tt", 0), ("lock_ss", 1)]
    assert "model raised" in entries[1]["note"]


def test_case_entries_need_the_report(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.case_entries(tmp_path / "cases.jsonl", tmp_path / "results.xml")


def test_case_entries_refuse_a_result_for_an_unknown_case(tmp_path):
    results, report = tmp_path / "cases.jsonl", tmp_path / "results.xml"
    results.write_text('{"case": "lock_xx", "failed": 0, "figures": {}, "note": ""}\n')
    report.write_text(REPORT)
    with pytest.raises(logic.BenchError):
        logic.case_entries(results, report)


# BENCH MEASUREMENTS

def test_sample_age_follows_the_retimer_latency():
    # bits 0 to 4 three ring cycles back, bits 5 to 9 two, edge sampler k at phase 2k + 1
    assert sample_age_ns(0) == pytest.approx(6.07)
    assert sample_age_ns(4) == pytest.approx(4.47)
    assert sample_age_ns(5) == pytest.approx(4.07)
    assert sample_age_ns(9) == pytest.approx(2.47)


def codes_bench(coarse, fine, state=harness.LOCKED):
    return SimpleNamespace(coarse=coarse, fine=fine, state=state)


def recentre_log(bench):
    bench.watchers = []
    return RecentreLog(bench)


def test_recentre_log_sorts_code_changes():
    log = recentre_log(codes_bench(40, 56))
    for step in [(40, 57), (41, 42), (41, 8), (40, 23), (40, 56), (41, 40), (43, 41)]:
        log(codes_bench(*step))
    assert log.up == [40]
    assert log.down == [41]
    assert log.wrong == [((40, 56), (41, 40)), ((41, 40), (43, 41))]


def test_recentre_log_ignores_loads_outside_the_loop():
    log = recentre_log(codes_bench(64, 32, harness.WAIT))
    log(codes_bench(96, 32, harness.COARSE))
    log(codes_bench(97, 17, harness.COARSE))
    assert (log.up, log.down, log.wrong) == ([], [], [])


def test_ring_helpers_scale_shift_and_drift():
    fit = harness.load_fit("tt")
    doubled = harness.scaled_ring(fit, 2.0)
    shifted = harness.shifted_ring(fit, -1e6)
    for (c, f, hz), (c2, f2, hz2), (c3, f3, hz3) in zip(fit.ring_points, doubled.ring_points, shifted.ring_points):
        assert (c, f) == (c2, f2) == (c3, f3)
        assert hz2 == pytest.approx(2 * hz)
        assert hz3 == pytest.approx(hz - 1e6)
    ring = harness.new_link(fit).ring
    drifting = harness.DriftingRing(ring, 0.5)
    assert drifting.hz(64, 32) == pytest.approx(ring.hz(64, 32) / 2)
    assert drifting.hz_at_units(1800) == pytest.approx(ring.hz_at_units(1800))
