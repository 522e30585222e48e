Design review
=============

The plan was reviewed against the specification before any design work, by reading only, in three passes (normal
operation, limits and mode changes, budgets). Each finding below was fixed in the plan. The table keeps the failing
case, its severity, the fix and the test or run that covers it. Two later entries (11 and 12) came from reading the
plan's loops against the first lane's measurements and from runs at the review of that lane, and a second review of
the plan added the cases at the end. Where a part is not built yet, its test is marked so and the part stands in
signoff/pending.

"CI run" below means `signoff run signoff/tatrec.toml` as `.ci/run` runs it on a clean clone (schematic netlists),
"make fits" the recorded model bench at tt, ss and ff (doc/runs/model_fits.txt), and "logic bench" the cocotb bench
tb/logic.py on the fits that make fits wrote to tests/cases/.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The UP/DN pulse shrinks to 100 ps at ss (t_cq of 400 ps), so the phase step falls to 1.5 ps a vote and
       pull-in takes longer than the lane run allows. At ff the step is five times larger.
     - serious
     - t_cq at most 200 ps at 20 mV at ss, CP units mirrored from the DAC reference, a phase step of 4 to 8 ps a
       vote at every corner, and the model fed with measured pulse widths.
     - The detector deck prints the UP/DN pulse width at 20 mV and at full swing at every corner (CI run). The
       model bench prints the phase step per vote from the measured width and pump, the hold range and the pull-in
       bits per corner (make fits). The step per vote is 6.1, 3.8 and 8.1 ps (UP) at tt, ss and ff, outside 4 to 8 ps
       at ss and ff, so the lane holds by the other route: the model shows a hold range of 0.56 % at ss, which
       covers the handed code's residual and 300 ppm, and the lane bench prints the residual as a share of that
       range at every corner (row lane_code_residual). The step stands on the open list as cp_step.
   * - 2
     - Codes found on a model that knows the ring only at its end codes miss the transistor ring by 0.5 to 3.4 %,
       beyond the hold range, so the lane slips cycles.
     - serious
     - The ring is characterised by a sweep of coarse and fine codes, and the lane bench checks the ring at its
       codes, loaded by the slices and the retimer as in the lane, beside the PRBS run.
     - The lane bench simulates the loaded ring at the codes that the controller found on the model and prints
       ring_error_pct and ring_error_of_hold at every corner (CI run, row lane_code_residual). The recorded case
       with the coarse code one LSB off is the target `make lane-code-offset` (doc/runs/lane_code_offset.txt): at
       tt the ring then runs 0.86 of the hold range fast, beyond the row's 0.333, and the lane still compares 150
       bits with no error (listed as a case that misses the row).
   * - 3
     - A recentre that moves the fine code to mid-code while the coarse code steps by one leaves a frequency step of
       0.23 to 0.55 % against the loop.
     - serious
     - Coarse unit exactly 16 fine units from one mirror, and a recentre moves coarse by one and fine by 16 the other
       way in one update.
     - The ring deck prints the recentring step at three coarse codes per corner (CI run). The logic bench case
       recentre_every_code drifts the model ring so that the controller recentres up through every coarse code and
       down once, with the code step of the ring_code_step row's limit, and requires no slip and no lock loss;
       recentre_limits checks the code pair at both fine limits. The model drift run at ss is not built; the logic
       case drifts the tt fit.
   * - 4
     - With no edges the search ends at code 0 or 127 and lock rises on an idle line, and a search left 10 % off is
       qualified too.
     - serious
     - WAIT state, search only with the pattern present, retries counted only with the pattern present, lock on
       positive evidence, idle test in FINE and LOCKED.
     - Logic bench cases idle_line and idle_line_offsets (an idle line never starts a search), pattern_gap_coarse,
       pattern_gap_timeout and pattern_gap_fine (the pattern removed mid-search and restored), lock_loss_retrain,
       fail_unreachable (a ring that cannot reach 500 MHz ends in FAIL after four retries, lock never high) and
       fail_search.
   * - 5
     - A position-slip measure aliases below 33 % slow and locks on the 2:1 harmonic.
     - serious
     - Count data samples between rising edges of the training pattern and step on the sign of the summed count
       minus 10.
     - Unit tests of the count (tests/test_rtl_units.py) and logic bench cases ring_slow_30, ring_fast_30 and
       ring_harmonic, each locking within one coarse LSB of 500 MHz. The ring deck measures the mid-code frequency
       at every corner (CI run).
   * - 6
     - At the slow corner a 60 mVppd eye less 3 sigma of sampler and CTLE offset leaves 6 mV to resolve.
     - serious
     - Eye target of 110 mVppd at ss in the plan, CTLE offset budget of 4 mV sigma, sampler designed for 6 mV sigma,
       t_cq qualified at 6 mV.
     - The sampler deck prints t_cq at 20 mV and at 6 mV (CI run, tt with 30 mismatch samples). The CTLE offset
       bench (ctle_offset.sp, row ctle_offset, 30 samples at tt in the CI run and at each crossing) and the lane at ss with
       fixed-seed mismatch (the target `make lane-mismatch-ss`, doc/runs/lane_mismatch_ss.txt: both samples compare
       140 bits with no error once the lane deck trims the codes on its own ring, case 14 below). t_cq at ss is
       still over the plan's 200 and 300 ps and stands on the open list.
   * - 7
     - The controller's clock comes from the ring, which stops in reset, so synchronous resets never act.
     - moderate
     - ring_en follows rst_n through no flop, asynchronous resets with synchronised release.
     - The logic bench's Icarus reset test (tb/reset_tb.sv) holds clk_word stopped while rst_n is low and counts
       unknown outputs (row logic_reset), and the case reset_in_locked asserts rst_n in LOCKED and relocks.
   * - 8
     - Fine lock from a one-LSB coarse residual takes 4.2 us at ss, beyond a 3 us time-out.
     - moderate
     - Fine code preset from the last search count, one step per 4 net votes in FINE, time-out at least twice the
       slow-corner time.
     - Logic bench cases fine_residual_up_ss and fine_residual_down_ss (one coarse LSB of residual with the ss fit
       finishes FINE inside its time-out), and lock_time at every corner from the model bench (make fits, CI run).
   * - 9
     - The worst-case eye of peak distortion and the eye of one PRBS7 period differ by 27 to 61 mV with both right.
     - moderate
     - The agreement eye comes from the model's pulse response on the same bits, window and phase search as the lane.
     - Model unit test test_peak_distortion_against_prbs7_eye (a synthetic tailed pulse with a known gap between
       the two eyes), and the lane bench at every corner printing the model's PRBS7 eye on the lane's bits beside
       the transistor eye (eye_error_pct, row model_agreement) with the worst-case eye apart.
   * - 10
     - The input common-mode range is never simulated, and one shared retimer capture phase leaves 200 ps.
     - moderate
     - A recorded make target runs the CTLE and lane at 0.7 and 0.9 V, and each sampler output is captured on its
       own phase.
     - The lane runs the retimer with each sampler on its own phase at every corner (CI run). `make
       ctle-common-mode` (doc/runs/ctle_common_mode.txt) runs the CTLE at 0.7, 0.8 and 0.9 V. The lane's target
       `make lane-common-mode` (doc/runs/lane_common_mode.txt) runs the lane at 0.7 and 0.9 V at tt, ss and ff:
       no error over 150 bits in any of the six, CTLE eye 235 to 243 mV.
   * - 11
     - With one fine step per 4 net votes the integral path is unstable at ss once votes take more than about 3
       controller cycles to reach the fine DAC, and FINE would time out into FAIL.
     - serious
     - One fine step per 8 net votes in FINE and 16 in LOCKED, and at most 32 ns from a vote at the samplers to the
       fine DAC. The RTL takes 30.5 ns at 500 MHz (doc/controller.md), and the model carries that latency.
     - Logic bench case fine_phases_ss (the ss fit and its measured pulse width, FINE entered from 8 phases across
       the UI with residuals of 0 and 2 fine steps either way, each reaching LOCKED with no slip after it) and
       vote_latency (the delay from a sample to the fine register). The model bench prints the integral gain
       against the delayed-integrator limit at every corner (make fits).
   * - 12
     - A recentring across the coarse DAC's 63/64 segment boundary threw the running clock by 276 ps, because the
       switched unit drains swung between vdd and the control node and about 500 units switched at once.
     - serious
     - Every DAC group steers its current between the control node and a dump node held at the control node's
       level, behind a static cascode, with switch pairs that never conduct together (doc/notes, "DAC code steps
       while the ring runs").
     - The ringstep bench changes the codes while the ring runs and prints the worst phase step (row
       ring_code_step, at most 40 ps at tt, ss and ff, CI run). The logic case recentre_every_code carries a step
       of 40 ps at every code change.


Cases of the second plan review
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - On a dead line in LOCKED each sampler decides on its own offset. With data samples 1,1,0,0,0 and every edge
       sample at 1, every word holds transitions, slices 1 and 4 vote against each other, and lock never drops.
     - serious
     - A word also counts as idle when more than three quarters of its samples repeat those five UI earlier, and lock
       drops after 256 such words (doc/controller.md).
     - Logic bench case dead_line_offsets, with mixed sampler offsets in the model.
   * - 2
     - In lock the edge samplers see inputs from 0 to a few mV, where both StrongARM outputs fall together and the
       valid gates could fire on a decision that does not exist, so the XOR latches could give both UP and DN.
     - serious
     - An unresolved sampler gives no vote: the valid gates fire only while a sampler's outputs differ.
     - The detector deck holds a zero plateau over the edge clock between opposite data, sweeps transitions across
       the edge clock so that the edge samplers see small inputs of both signs, and adds the hold runs, counting
       every pulse in detector_glitches and detector_exclusive at every corner. Since the slice was drawn the deck
       runs on its extracted netlist (signoff/tatrec.toml gives tatrec_slice its layout), and the clean-clone CI
       run of 38e6740 gave 0 glitches, 0 intervals with both and 0 false votes in the hold runs at tt, ss and ff
       (extracted).
   * - 3
     - A search left at coarse 127 when the pattern goes away leaves the ring near 750 MHz, where WAIT never sees the
       training pattern again, so the lane hangs until rst_n.
     - serious
     - Every entry to WAIT loads coarse 64 and fine 32 and turns the charge pump and the integral path off.
     - Logic bench cases pattern_gap_coarse and pattern_gap_timeout (the pattern removed during COARSE and restored
       relocks).
   * - 4
     - The controller clock follows the ring through every trial code, so a flow constrained at 125 and 250 MHz
       passes paths that fail while the search runs the ring fast.
     - serious
     - The logic is held to the ring at 900 MHz (controller clock 4.444 ns, clk_word 2.222 ns), above the
       highest frequency that the top code reaches at any pairing (857 MHz at ff, ring bench in CI), and its
       depth is kept to that (doc/controller.md).
     - The flow bench (flow/run_flow.py, the kit's stock OpenROAD flow) constrains clk_word at 2.222 ns and
       clk_ctrl at 4.444 ns with the 5 % derate and prints the flow rows. The routed controller met them with 0
       routing violations and setup and hold slack of 0.014 and 0.274 ns slow, 1.134 and 0.106 ns fast (flow run
       of the RTL with the widened line tests, doc/notes/flow-timing.md).
   * - 5
     - No configuration checks the drawn slice or puts its extracted netlist in the benches, so layout capacitance
       or an LVS error would go unseen.
     - serious
     - A configuration of kind analog for tatrec_slice, and its extracted netlist in the detector, sampler and lane
       benches.
     - signoff/tatrec_slice.toml (kind analog): DRC and LVS clean, slice_delay met at tt, ss and ff on the
       extracted netlist (794 ps at ss), and the layout fault slice_vote_gate_crossed caught by LVS; in the
       clean-clone CI run of 38e6740 it printed SIGNOFF PASS. The detector, sampler and lane benches of
       signoff/tatrec.toml run the extracted slice.


Cases of the review of the built lane
-------------------------------------

A review of the built lane against the specification's full ranges found the cases below, numbered as in the
review ("Design review of the architecture", sections "Review of the built lane at the crossed corners", "Review of
the plan's change for the crossed corners" and "Runs at the review of the controller and slice"). Its cases at the
crossed corners (13 and 16 to 19) were mended with the lane at every pairing of process, supply and temperature
(doc/crossed-corners.md).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - Each deck draws its mismatch in element order, so the block decks that fit the model and the lane deck hold
       different rings in one sample, and the lane at the trained codes cannot hold its phase.
     - moderate
     - In a mismatch sample the lane bench times its own ring at the handed codes with the driver parked and the
       pump off, in the lane deck's own session (a sample keeps its draw across alterparam and reset), moves the
       codes by the error and only then runs the PRBS7.
     - `make lane-mismatch-ss` (doc/runs/lane_mismatch_ss.txt) prints the in-deck error of every probe before it
       compares bits. Samples 1 and 2 at ss (extracted slice) found the handed codes 3.35 % slow and 6.03 % fast on the
       lane deck's own ring, trimmed them to within 0.07 and 0.15 of the hold range and compared 140 bits with no
       error (doc/notes/lane-mismatch-ss.md). `make lane-ring-in-deck` (doc/runs/lane_ring_in_deck.txt) gives the lane
       deck's own ring at tt within 0.002 % of the block deck's check, once the lane deck's shunt to ground was
       raised from 1 to 10 Gohm (doc/notes/lane-ring-in-deck.md). tests/test_lane.py runs the probe's control
       block on a clock whose period follows the codes.
   * - 15
     - The code-step bench covered two of the seven coarse segment boundaries.
     - minor
     - The bench recentres across every boundary from 16 to 112 in both directions, beside the fine step and
       carries.
     - The ringstep bench at tt, ss and ff (row ring_code_step, CI run). It finds the downward recentring from
       (16, 7) to (15, 23) at 45.5 ps at ss against 40 ps, caused by the DAC's switching order and dump level
       (doc/notes/clocking-code-step-boundaries.md), listed as tatrec:spec:ring_code_step. At the crossings the
       bench gives 26.2 to 45.8 ps, over 40 at ss_cold and ss_bcs (doc/runs/crossed_ringstep.txt).
   * - 20
     - A fine-code trim alone cannot take out the difference between the mismatch decks, which reached 92 and 61
       fine units.
     - serious
     - The first move takes whole coarse steps and then fine steps, the later moves fine steps only, at most three
       probes. Nominal runs keep the handed codes.
     - `make lane-mismatch-ss`, as for case 14: sample 1 moved by 5 coarse and 16 fine steps over three probes,
       sample 2 by -11 coarse and 5 fine steps over two. The CI lanes keep the handed codes.
   * - 21
     - The recovered clock wanders more than the model's limit cycle, against a 30 ps allowance in the timing
       budget, and the lane's hold rule sits within a factor of two of it.
     - moderate
     - The lane bench prints the word clock's wander over the compared words beside the model's limit cycle, and
       fits the transistor's own phase step per pulse to the word clock (doc/notes/lane-clock-wander.md).
     - The lane bench at tt, ss and ff (CI run of fc9387c): 53.9, 50.8 and 62.4 ps pp against the model's 35.4,
       22.1 and 49.0, with a step per pulse up to 1.4 times the model's. The timing budget set on the transistor
       figure is 14 ps short at tt and 1 ps at ss, and the model's step per vote stays open (clock_wander,
       model_vote_step). The hold rule stays at 100 ps, 26 ps above the worst settled wander (74 ps, mismatch
       sample 2). `make lane-start-phase-ss` starts the ring half a UI late at ss: pulled in within 50 bits against
       the model's 127, then 200 bits with no error.
   * - 13
     - A fast die at a hot junction runs the reset code at 735 MHz, where the spacing test never accepts the
       training pattern and WAIT has no time-out; a slow die when cold reaches only 451 MHz.
     - serious
     - The DAC reference is a bandgap over rppd (case 16), and the presence and spacing tests accept the pattern
       with the ring from 0.6 to 1.6 times 500 MHz (doc/notes/controller-ring-range.md).
     - signoff/tatrec_pvt.toml in CI (ring rows met at ss_cold and ff_hot, detector_delay at ss_cold listed). Logic
       cases ring_mid_60, ring_mid_147 and ring_mid_160, from reset and after a loss, lock within one coarse LSB of
       500 MHz. `make lane-pvt` locked the model in 9.67 and 9.47 us and compared 140 and 150 bits with no error at
       ss_cold and ff_hot (doc/runs/lane_pvt.txt).
   * - 16
     - A CMOS voltage across an rppd cannot hold the DAC reference flat enough.
     - serious
     - A current-mode bandgap on substrate PNPs, whose current goes as 1/R of rppd alone, chosen against a range
       setting, with the reasons in doc/notes/afe-bias-bandgap.md.
     - The bias bench at the three locked corners and the six crossings: 18.9 to 25.5 uA, and 254 to 280 mV
       against one rppd of 47.5 squares (schematic, doc/runs/crossed_bias.txt).
   * - 17
     - A ratio of top code to mid-code does not guarantee the ring's coverage at every pairing.
     - serious
     - Coverage is checked in Hz at every pairing.
     - The ring bench at the six crossings (doc/runs/crossed_ring.txt) and at tt, ss and ff (CI): lowest code
       307 MHz or less, highest 586.6 MHz or more, mid-code 0.85 to 1.22 times 500 MHz and a coarse step near
       500 MHz of 0.89 % or less.
   * - 18
     - With a flat reference the pump's share follows the lock code.
     - serious
     - The pump is mirrored from a replica of the ring's control diode (doc/notes/clocking-pump-mirror.md).
     - DC share of an UP unit within 2.8 % over three codes at tt, ss_cold and ff_hot, DN within 16 % (listed,
       pump_dn_share). The model bench's phase step per vote at 20 mV is 3.5 to 7.4 ps over the locked corners
       and 3.7 to 6.4 ps at ss_cold and ff_hot, under the 4 ps floor at ss and ss_cold (listed, cp_step).
   * - 19
     - The model's lock time at the new corners would add about 13 minutes to CI.
     - serious
     - signoff/tatrec_pvt.toml holds the ring and detector rows only; the lane and model benches there run from
       `make lane-pvt`.
     - The configuration's detector and ring runs take about 10 minutes beside the other two in CI. The hold run
       at ss_cold is accepted by a post script that judges the held ports by their difference
       (doc/notes/slice-cold-hold.md).

Cases of the review of the offset-calibration plan and the crossed-corner lane
------------------------------------------------------------------------------

The plan's change for offset calibration and a review of the lane after the crossed-corner work found the cases
below, numbered as in the review ("Design review of the architecture", sections "Review of the plan's change for
offset calibration" and "Runs at the review of the crossed-corner lane"). Those of the controller and the model
(22 and 25) are built with the calibration itself and stand in signoff/pending (offset_calibration).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test
   * - 22
     - After calibration a dead line no longer repeats its words, so lock stays high.
     - serious
     - A word whose edge sample differs from two equal neighbouring data samples counts as idle.
     - Not built: logic cases of a dead line in FINE and LOCKED with calibrated offsets and sampler noise.
   * - 23
     - A third lower regeneration time constant cannot meet the t_cq and pulse budgets.
     - serious for the plan's budgets
     - The second cut is held to the delay rows and the untrimmed offset; t_cq and the pulse stay listed budgets.
     - The detector bench on the extracted slice at ss (slice configuration, CI) and ss_cold (PVT configuration,
       CI), and the sampler deck's time constant and t_cq at every corner it runs. With the offset trim drawn,
       t_cq at ss is 333.5 ps at 20 mV (slice_tcq_ss, extracted, nominal sampler run of ca63ba7), the pulse
       491.5 ps at ss with the lane's phase buffers (extracted, signoff sim of 2c467bf).
   * - 24
     - No series gate meets 0.3 dB at ss_cold with the line at 0.7 V.
     - serious for the plan's budget
     - Series and shunt gates in tatrec_term (doc/notes/afe-term-zero.md), at most 0.5 dB.
     - The CTLE bench's zero_gate_loss and zero_leak rows (0.359 dB and 0.0108 mV at ss_cold and 0.7 V, schematic,
       PVT configuration in CI); every lane deck holds the gates with cal_zero low.
   * - 25
     - Calibrating only at reset leaves the temperature drift.
     - moderate
     - CAL on every entry to WAIT.
     - Not built: the recorded residual at -20 C and 110 C after calibration at 27 C, and the lock-loss logic case.
   * - 26
     - The sampler bench's search, run as the controller runs it, would add 13 minutes or more to CI.
     - serious for the CI aim
     - One clock cycle a step in the deck, a short ramp for the residual, range and step from nominal runs.
     - The sampler bench searches both samplers' trims in each of its 30 samples, a step a transient deciding
       on the second cycle, and takes the residual from a ramp of 16 cycles over +-6 mV: row sampler_residual,
       0.527 mV sigma at tt on the extracted slice (signoff sim of ca63ba7). The trim bench gives the step and
       range from codes -1, +1, -63 and +63 at tt, ss and ff (lane configuration) and ss_cold and ff_hot (PVT
       configuration): rows sampler_trim_step and sampler_trim_range, in CI (doc/notes/slice-offset-trim.md).
   * - 27
     - The bandgap settles in a low-current state on about one die in five.
     - serious, stops the lane
     - The start-up senses the core's first PNP against a third PNP (doc/notes/afe-bias-startup.md).
     - The row bias_start on 30 mismatch samples after a slow and a fast supply ramp, at tt (lane configuration)
       and at ss_cold and ff_hot (PVT configuration), in CI.
   * - 28
     - The detector's worst case is an edge sample within a fraction of a millivolt of balance.
     - moderate
     - Keepers in the edge sampler (doc/notes/slice-regeneration-keepers.md), and the detector post script prints
       the edge sampler's input beside each 20 mV case.
     - The detector bench at ss and ss_cold on the extracted slice (791.1 and 776.1 ps against 800 with the
       lane's phase buffers, signoff sim of 2c467bf; 772.2 and 772.8 ps before the trim, CI run of 0a6741e), and the
       sampler deck's time constant (45.2 ps at ss_cold on the schematic against 60.3 ps, a quarter less against
       the plan's third, listed as slice_regeneration).
   * - 29
     - Phase lines high 59 % of the cycle at ss leave the vote node low into the next cycle.
     - serious
     - Reset from the data sample's validity, output gates opened by both clocks.
     - Detector bench through the lane's buffers, every corner.
   * - 30
     - The delay row's "at 20 mV" can be read as the CTLE's output at the detector.
     - minor
     - Row named for +-20 mV held at the samplers, and a sentence on slower votes nearer balance.
     - Detector bench at every locked corner (CI run).
