Design review
=============

The plan was reviewed against the specification before any design work, by reading only, in three passes (normal
operation, limits and mode changes, budgets). Each finding below was fixed in the plan. The table keeps the failing
case, its severity, the fix and the test or run that covers it. A later review of the plan added the cases at the end.
Where a part is not built yet, its test is marked so and the part stands in signoff/pending.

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
     - The detector deck prints the UP/DN pulse width at 20 mV and at full swing at every corner. At ss the 20 mV
       pulse is 170 ps (schematic, detector bench of the CI run), short of the plan's 300 ps, and stands on the open list. The model's hold range and pull-in
       per corner: not built yet.
   * - 2
     - Codes found on a model that knows the ring only at its end codes miss the transistor ring by 0.5 to 3.4 %,
       beyond the hold range, so the lane slips cycles.
     - serious
     - The ring is characterised by a sweep of coarse and fine codes, loaded as in the lane, and the lane bench checks
       the loaded ring at its codes before the PRBS run.
     - The lane bench prints ring_error_pct at every corner. Until the model exists the codes come from the sweep
       itself. The recorded case with the coarse code one LSB off: not built yet.
   * - 3
     - A recentre that moves the fine code to mid-code while the coarse code steps by one leaves a frequency step of
       0.23 to 0.55 % against the loop.
     - serious
     - Coarse unit exactly 16 fine units from one mirror, and a recentre moves coarse by one and fine by 16 the other
       way in one update.
     - The ring deck prints the recentring step at three coarse codes per corner. The model drift run and the logic
       case: not built yet.
   * - 4
     - With no edges the search ends at code 0 or 127 and lock rises on an idle line, and a search left 10 % off is
       qualified too.
     - serious
     - WAIT state, search only with the pattern present, retries counted only with the pattern present, lock on
       positive evidence, idle test in FINE and LOCKED.
     - Logic cases on the model: not built yet.
   * - 5
     - A position-slip measure aliases below 33 % slow and locks on the 2:1 harmonic.
     - serious
     - Count data samples between rising edges of the training pattern and step on the sign of the summed count
       minus 10.
     - Unit tests of the count, and model and logic runs from eight pattern phases: not built yet. The ring deck
       measures the mid-code frequency at every corner.
   * - 6
     - At the slow corner a 60 mVppd eye less 3 sigma of sampler and CTLE offset leaves 6 mV to resolve.
     - serious
     - Eye target of 110 mVppd at ss in the plan, CTLE offset budget of 4 mV sigma, sampler designed for 6 mV sigma,
       t_cq qualified at 6 mV.
     - The sampler deck prints t_cq at 20 mV and at 6 mV. It was run nominally on the schematic at tt, ss and ff
       (384 ps at 6 mV at ss, over the 300 ps budget and on the open list), and signoff runs it at tt with 30 mismatch samples. The CTLE
       mismatch deck and the lane with mismatch at ss: not built yet.
   * - 7
     - The controller's clock comes from the ring, which stops in reset, so synchronous resets never act.
     - moderate
     - ring_en follows rst_n through no flop, asynchronous resets with synchronised release.
     - Icarus reset test and a cocotb relock case: not built yet.
   * - 8
     - Fine lock from a one-LSB coarse residual takes 4.2 us at ss, beyond a 3 us time-out.
     - moderate
     - Fine code preset from the last search count, one step per 4 net votes in FINE, time-out at least twice the
       slow-corner time.
     - Model lock time at ss with the residual forced, and the logic case: not built yet.
   * - 9
     - The worst-case eye of peak distortion and the eye of one PRBS7 period differ by 27 to 61 mV with both right.
     - moderate
     - The agreement eye comes from the model's pulse response on the same bits, window and phase search as the lane.
     - Model unit test and the tt lane run printing both model eyes: not built yet.
   * - 10
     - The input common-mode range is never simulated, and one shared retimer capture phase leaves 200 ps.
     - moderate
     - A recorded make target runs the CTLE and lane at 0.7 and 0.9 V, and each sampler output is captured on its
       own phase.
     - The retimer captures each sampler on its own phase and the lane runs it at every corner. The common-mode make
       target: not built yet.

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
       drops after 256 such words. The rule is in the controller's description.
     - A logic case with mixed sampler offsets: not built yet (the controller is on the open list).
