Design review
=============

The Maara-Tone architecture was reviewed before design by reviewers who had only the specification and the architecture (R1 to R9, and the cases C1 to C4 of a second reading). The first whole circuit was then reviewed at the three corners (L1 to L9), and the second revision of the plan that answered it was reviewed in turn (V1 to V5). Each finding has a bench, test or run in the project, named below with its result.

Runs named here:

- Run A: `signoff run signoff/maaratone.toml` of commit 7f4c9f7, the first cut.
- Run D: `signoff run signoff/maaratone.toml` of commit ad67025, the second revision with ota, ota_agc and trim_array drawn and back-annotated.
- Run E: CI (`.ci/run`) on a clean clone of commit 2d96545 with an empty HOME, exit 0 after 41.6 minutes.
- Runs X1 and X2: the crossings, doc/crossings.rst.
- Schematic means the hand-written netlists with estimated wire loads; extracted means the drawn cells back-annotated (README, section Drawn cells).

Findings of the plan's review
-----------------------------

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
     - A follower that conducts in a burst at its peak sits below a replica with a steady current, so the AGC settles high.
     - blocker
     - Replica and release followers at 3 times the discharge current, set at 27 C on the conduction ratio, the coupling divider and the mean droop together.
     - benches/r1_detector.sp (row r1_detector)
     - Not met: -0.8%, -1.4% and +0.1% at 27 C, but -6.0% at 105 C (tt) and -8.0% at -40 C (ss_cold) against 4.4% (run D, schematic). The amplitude rows hold nevertheless.
   * - R2
     - A differential DC level on n2 shortens the amplitude that a detector of the higher peak reads.
     - blocker
     - AC coupling to vcm removes the DC level ahead of the followers.
     - benches/r2_offset.sp (row r2_offset), r1_detector's dc_shift_pct
     - Met: 0% at every corner (run D).
   * - R3
     - A strongly degenerated gm4 cannot reach gm3 plus the losses.
     - blocker
     - One steered current between matched ota_agc cells, gm4 two cells sharing igm4.
     - benches/r3_reach.sp (row agc_reach)
     - Met: margin 50.4%, 50.8% and 36.5% of Gm1 (run D, extracted core).
   * - R4
     - Wind-up during growth and a large overshoot, also after a slow supply ramp.
     - major
     - Second revision: preset integrator, start boost ended at a release level, timeout (see L4 and V1).
     - benches/startup.py
     - See L4.
   * - R5
     - gm4 inputs leave saturation at ff_hot.
     - major
     - PTAT input shift on rppd in ota_agc; gm1 and gm2 inputs resized (see L2).
     - benches/r5_headroom.sp (row headroom)
     - Not met at ff_hot: gm4 inputs -65 mV, gm1 and gm2 inputs -44 and -40 mV, their tails -23 and -26 mV. tt holds with 11 mV and ss_cold with 34 mV (run D).
   * - R6
     - A gap in osc gives a wrong code with done.
     - major
     - en synchronised into trim_ctrl, invalid periods repeated, fail after three in a row, watchdog.
     - tests/test_trim_ctrl.py
     - Met: the logic tests of tests/test_trim_ctrl.py pass (run E).
   * - R7
     - Off trim switches leak at ff_hot and add distortion.
     - minor
     - T-switches with the middle node pulled to vdd while off.
     - benches/thd.sp at codes 64 and 0
     - Met: -57.1, -50.1 and -49.4 dBc at code 0 and -56.3, -49.5 and -48.9 dBc at code 64 at tt, ss_cold and ff_hot (run D, extracted core).
   * - R8
     - CI time of the loop runs.
     - minor
     - Start with en, stop 16 periods after done, five loop runs, back-annotated drawn cells.
     - run D's run folders, README section Bench times
     - The loop bench's slowest run took 14.7 minutes, under its 15-minute bound with little margin (run D).
   * - R9
     - Wrong numbers in the budgets.
     - minor
     - Corrected in the architecture (section Budgets).
     - none
     - No run.
   * - C1
     - A fall of en after trim discarded the code.
     - major
     - trim_ctrl keeps a finished code and done through a fall of en.
     - tests/test_trim_ctrl.py
     - Met (run E).
   * - C2
     - The b6 decision was taken during growth.
     - major
     - trim_ctrl waits 100 osc edges before its first count.
     - tests/test_trim_ctrl.py, loop bench
     - Met: the loop trims at every corner (run D).
   * - C3
     - After a short disable the held peak released the start before the oscillation grew.
     - major
     - The detector holds pk low and the coupling nodes at vcm until its ready timer has run after en.
     - benches/startup.py, re-enable case
     - Met: 40, 47 and 36 cycles, overshoot 15.9%, 0% and 7.2% (run D).
   * - C4
     - Drift was judged at code 64.
     - major
     - The drift bench holds the code the search selects at 27 C and 1.2 V.
     - benches/drift.py (row drift)
     - Met: within +2.7% and -3.9% at every process (run D).

Findings of the first whole circuit
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 14 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Bench or test
     - Result and run
   * - L1
     - Common-mode error of n2 read as amplitude.
     - blocker
     - Detector AC-coupled through 2 pF cap_cmim and re-biased to vcm through 4.7 MOhm rhigh; both followers into one hold capacitor.
     - benches/r1_detector.sp (cm_shift_pct, dc_shift_pct), amp row
     - Met: the reading moves 0% with the input common mode 30 mV above and below vcm and with 20 mV of differential DC, at -40, 27 and 105 C (run D). Amplitude with 8 mismatch samples: 246.6 to 253.8 mV at tt, 256.1 to 263.1 mV at ss_cold, 236.9 to 245.2 mV at ff_hot (run D).
   * - L2
     - gm1, gm2 and gm4 inputs out of their window at ff_hot; the start never ended there.
     - blocker
     - gm1 and gm2 inputs at W/L 5/4: Vgs 0.44 V at tt, 0.48 V at ss_cold and 0.41 V at ff_hot, 70 mV of movement.
     - benches/r5_headroom.sp, crossings
     - The start ends at every corner and crossing (run D, run X1). The peak headroom at ff_hot is still short (R5).
   * - L3
     - Oscillation stops at 1.08 V and 105 C; integrator tail without headroom.
     - blocker
     - NMOS input pair in the integrator (468, 382 and 541 mV on its tail at tt, ss_cold and ff_hot), stacked long clear switches, and a start timeout.
     - benches/drift.py, benches/r5_headroom.sp, crossing ff_hot_low
     - Met: every drift point oscillates (run D), and the amp bench settles at 230.6 mV at ff, 1.08 V and 105 C (run X1).
   * - L4
     - Start-up overshoot of 44 to 155%.
     - major
     - Preset near equilibrium, boost removed at release, release tap below rep by the detector's lag, resets on every fall of en.
     - benches/startup.py (five cases)
     - Met in four of the five cases at every corner: at most 16.6% and 48 cycles (run D). Not met in the supply ramp with en high: 156% and 127 cycles at tt, 180% at ff_hot, because nothing sets the latch on a slow ramp (doc/failures.rst).
   * - L5
     - Four common-mode loops on n2.
     - major
     - One loop per node; ota_agc loads mirrored from its own tail, load references cascoded to the tails' drain voltage.
     - benches/cmfb.py (gm1's loop and n2's loop with the ota_agc cells), amp's cm_n1_mv and cm_n2_mv
     - Stability met: 63.6 and 64.5 deg at tt, 70.2 to 71.4 at ss_cold, 55.9 to 57.4 at ff_hot (run D). The 10 mV window is not met everywhere: n1 at -9 to -16 mV at ss_cold and n2 at +7 to +14 mV at ff_hot (run D), within 7.4 mV at tt.
   * - L6
     - Trim range off-centre, and a rail code reported as done.
     - major
     - Fixed capacitance re-centred on the extracted array; trim_ctrl raises fail for a rail code more than 2 counts from 512.
     - loop bench, tests/test_trim_ctrl.py (test_search_beyond_range_fails)
     - Met: codes 59 at tt, 30 at ss_cold and 93 at ff_hot, 28 and 100 at 27 C and 1.2 V (run D, extracted). The logic tests beyond each end pass.
   * - L7
     - Losses at 25 to 27% of Gm1.
     - major
     - ota_agc's sense resistors removed, detector coupling of 0.2 uS per side.
     - benches/r3_reach.sp (gloss_pct)
     - Not met: 21.8%, 20.8% and 36.6% at tt, ss_cold and ff_hot (run D), against 8%. The reach margin stays above 36%.
   * - L8
     - CI at 36 minutes.
     - minor
     - Start with en, stop 16 periods after done, freq_trimmed at ss_cold and ff_hot only, back-annotated extraction, trim units one instance per bit.
     - run D's run folders, CI run E
     - Not met: run D's spec check took 40 minutes on 8 cores and about 260 to 320 core-minutes (README, section Bench times).
   * - L9
     - Amplitude spread with mismatch.
     - major
     - A mismatch study with one block's devices varied at a time (short decks at tt, four seeds each) gave 249.2 to 254.6 mV for the detector alone, 251.8 to 254.3 mV for the integrator alone and 245.9 to 256.0 mV for the core alone, whose spread was mostly gm1's offset seen as differential DC by the study's peak measure. The bench's own measure removes DC.
     - amp row, 8 samples, with pk_minus_rep_mv per sample
     - 3 sigma of the 8 samples at tt is 2.9% of 250 mV, against 2.5% (run D).

Findings of the second revision
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 14 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Bench or test
     - Result and run
   * - V1
     - Release at a fraction of rep's voltage fires with no signal.
     - blocker
     - A release follower on a tap 3/4 of the way from vcm to vamp (eight 1.25 MOhm segments), 28 mV under rep.
     - benches/r1_detector.sp (rel_minus_rep_mv), startup's release_pct
     - Met: rel sits 27.3 to 28.2 mV under rep at every corner and temperature; the start ends at 91 to 93% at tt, 92 to 96% at ss_cold and 73 to 76% at ff_hot (run D).
   * - V2
     - The coupling caps pass n2's common-mode rise after enable.
     - blocker
     - Coupling nodes held at vcm and pk held low until a 6 us timer after the bias is up.
     - benches/startup.py (re-enable, enable after 1 ms with the bias off)
     - Met: no early release in those cases (run D).
   * - V3
     - The input window used 125 mV where quadrature gives 177 mV.
     - major
     - gm1 and gm2 inputs centred at 0.44 V at tt with 70 mV of movement over the corners.
     - benches/r5_headroom.sp, crossings
     - Met at tt and ss_cold; not at ff_hot (R5, run D) or at the hot crossings (run X1).
   * - V4
     - The coupling divider's mean error was missing from the amplitude budget.
     - major
     - k set on the divider, the conduction ratio and the droop together (k = 3 for a 20 to 1 divider).
     - benches/r1_detector.sp, amp row
     - Met at 27 C (within 1.4%); the temperature residual is the R1 miss.
   * - V5
     - The detector's pole sits below the loop's required natural frequency.
     - major
     - Boost removed and integrator preset at release, so the loop does not catch growth.
     - benches/startup.py
     - Met where the start ends by the release level: settling in 31 to 48 cycles with at most 16.6% overshoot (run D). The envelope model of issue 7 is not built yet.
