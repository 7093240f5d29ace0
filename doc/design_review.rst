Design review
=============

The Maara-Tone architecture was reviewed before design by reviewers who had only the specification and the architecture. A second review of both added four cases (C1 to C4 below). Each finding has a bench or test in the project. The results below are from the runs named in the last column. Run A is the `signoff run` of commit 7f4c9f7, and run B is `signoff sim ... startup` at each corner on commit 4c62f64. Schematic means the first-cut transistor netlists with estimated wire loads.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 14 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Bench or test
     - Result and run
   * - R1
     - A follower that conducts in a burst at its peak sits below a replica with a steady current, so the AGC settles 10 to 25% high.
     - blocker
     - Replica biased at k times the discharge current. k = 4 here, because it also covers the mean droop of pk (10 mV a period) and the integrator's systematic offset. It was set at 27 C from the amp bench.
     - benches/r1_detector.sp
     - Not met: +5.9% at tt, +7.3% at ss_cold and +14.6% at ff_hot (signoff run A in the README). The whole loop still settles at 247.5 mV at tt, because the output common mode and the integrator offset move the other way.
   * - R2
     - A differential DC level on n2 shortens the amplitude that a detector of the higher peak reads.
     - blocker
     - One follower per side with its own hold capacitor, averaged through two equal resistors. In weak inversion the two followers move in opposite directions, so the mean holds to first order.
     - benches/r2_offset.sp, amp with 8 mismatch samples
     - Met: the reading moves 0.05%, 0.02% and 0.08% (run A). The amp row holds at tt over 8 mismatch samples (234 to 260 mV) and fails at the other corners for other reasons.
   * - R3
     - A strongly degenerated gm4 cannot reach gm3 plus the losses.
     - blocker
     - One steered current between matched ota_agc cells. gm4 is two cells sharing igm4, so that the losses (about 27% of Gm1, far over the 8% budget) are cancelled with gm4 the lighter-biased side.
     - benches/r3_reach.sp (row agc_reach)
     - Met: margin 48.5%, 51.2% and 31.8% of Gm1 (run A).
   * - R4
     - Wind-up during growth and an overshoot far above 20%, also after a slow supply ramp.
     - major
     - Start clamp released when pk first reaches rep, preset while en is low and at power-up by the latch capacitors, a pull-up that keeps the clamp until the comparator is biased.
     - benches/startup.sp (three cases)
     - Settling is met (31 to 94 cycles). Overshoot is not: 44% after the enable edge, 155% after the supply ramp and 153% after a re-enable at tt, up to 83% at ss_cold and 66% at ff_hot (run B). The clamp holds during growth, but growth starts late and the integrator pulls back too slowly after release.
   * - R5
     - gm4 inputs leave saturation at ff_hot.
     - major
     - PTAT input shift on rppd in ota_agc. gm1 and gm2 inputs still fall short at ff_hot.
     - benches/r5_headroom.sp (row headroom)
     - Not met at ff_hot: gm1, gm2 and gm4 input pairs are 61 to 65 mV short. tt and ss_cold hold (run A).
   * - R6
     - A gap in osc gives a wrong code with done.
     - major
     - en synchronised into trim_ctrl, invalid periods (over 64 or under 16 clk) repeated, fail after three in a row, watchdog of 8192 clk.
     - tests/test_trim_ctrl.py
     - Met: 39 logic tests pass in pytest (gap, glitches, dead oscillator, en low in each phase, no unknown outputs).
   * - R7
     - Off trim switches leak at ff_hot and add distortion.
     - minor
     - T-switches with the middle node pulled to vdd while off.
     - benches/thd.sp at codes 64 and 0, benches/r7_trim_leak.sp
     - Met: -59.7, -48.7 and -53.6 dBc at code 0 and -59.6, -49.3 and -54.0 dBc at code 64 (run A). The leakage deck runs only through signoff sim, because no row uses it.
   * - R8
     - CI time of the six loop runs.
     - minor
     - Start 50 us after en, digital 16 MHz clock, trim_ctrl in Verilator.
     - loop bench times in the README
     - Met in CI run C (12.5 to 14.9 minutes, README), but not in run A (up to 17.7 minutes) while the old start-up deck ran beside the loops.
   * - R9
     - Wrong numbers in the budgets.
     - minor
     - Corrected in the Maara-Tone architecture (section Budgets): 41.6 fF steps, a THD total of 0.7% and a drift total of 3.9%.
     - none
     - No run. The datasheet figures come from the benches above.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 36 24

   * - Id
     - Case
     - Handling
     - Bench or test, result
   * - C1
     - A fall of en after trim discarded the code, and the restarted search failed with the oscillator off.
     - trim_ctrl keeps a finished code and done through a fall of en. An unfinished search restarts from 64 only after en is high again and 100 osc edges have passed, and counts no invalid tries before then.
     - tests/test_trim_ctrl.py (en low after done keeps code and done; en low during the wait and mid-measurement restarts). Fixed, the tests pass.
   * - C2
     - The b6 decision was taken during growth, before the amplitude had settled.
     - trim_ctrl waits 100 osc edges before its first count, and the loop bench asserts start 50 us after en on top of that.
     - tests/test_trim_ctrl.py (a target at code 63.1, just below 64), loop bench. Fixed: the test passes, and the loop bench trims at every corner (run A).
   * - C3
     - After a short disable the held peak released the clamp before the oscillation grew.
     - peak_detector has en and empties both hold capacitors while it is low. The startup bench re-enables after 100 us low.
     - benches/startup.sp, third case. Built, the case still fails: the hold capacitors are emptied, but the restart overshoots by 153% (run B), so the row stays open.
   * - C4
     - Drift was judged at code 64 rather than at the trimmed code.
     - The drift bench finds the code the search would select at 27 C and 1.2 V at each process corner and holds it over the supply and temperature box.
     - benches/drift.py. Fixed in the bench. The row is not met, because the oscillator stops at 1.08 V and 105 C (run A).
