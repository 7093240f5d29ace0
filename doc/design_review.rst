Design review
=============

The Maara-Tone architecture was reviewed before design by reviewers who had only the specification and the architecture (R1 to R9, and the cases C1 to C4 of a second reading). The first whole circuit was then reviewed at the three corners (L1 to L9), and the second revision of the plan that answered it was reviewed in turn (V1 to V5). Each finding has a bench, test or run in the project, named below with its result.

Runs named here:

- Run A: `signoff run signoff/maaratone.toml` of commit 7f4c9f7, the first cut.
- Run D: `signoff run signoff/maaratone.toml` of commit ad67025, the second revision with ota, ota_agc and trim_array drawn and back-annotated.
- Run E: CI (`.ci/run`) on a clean clone of commit 2d96545 with an empty HOME, exit 0 after 41.6 minutes.
- Runs F and G: `signoff run signoff/maaratone.toml` of the working tree with the supply detector, the power-down switches and the detector's new replica, before and after the start timeout was taken back (run G is the tree of the commit that follows 9ab05e1).
- Run H: CI (`.ci/run`) on a clean clone of commit 23f6903 with an empty HOME, exit 0 after 43.9 minutes, with every figure equal to run G's.
- Run J: CI (`.ci/run`) on a clean clone of commit 4730691 with an empty HOME, exit 0 after 53.1 minutes, with every figure of run H unchanged and the model and logic rows equal to runs M1 and L2.
- Run K: the same CI on commit 148f967, exit 0 after 48.6 minutes, with every figure equal to run J's.
- Runs X1, X2 and X3: the crossings, doc/crossings.rst.
- Run M1: the model bench, `signoff sim signoff/maaratone.toml model` at tt, ss_cold and ff_hot, and the model records of `make model-codes` and `make model-envelope` (doc/model.rst).
- Run L2: `signoff sim signoff/maaratone.toml logic flow model --corner tt` of the working tree of the datasheet's commit.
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
     - Met: -0.7 to +0.6% at tt, -1.3 to +0.1% at ss_cold and +0.2 to +1.3% at ff_hot over -40, 27 and 105 C (run G, schematic), after the replica's ratio went from six to three units and its gate to a tap 20 mV under vamp (doc/failures.rst, detector reading moved with temperature). It read -8.0% at 105 C at ss_cold in run D.
   * - R2
     - A differential DC level on n2 shortens the amplitude that a detector of the higher peak reads.
     - blocker
     - AC coupling to vcm removes the DC level ahead of the followers.
     - benches/r1_detector.sp (dc_shift_pct, row r2_offset)
     - Met: 0% at every corner and temperature (run G). The coupling capacitors block a DC level by construction, so the figure can only read 0 once the ready timer has released the coupling nodes.
   * - R3
     - A strongly degenerated gm4 cannot reach gm3 plus the losses.
     - blocker
     - One steered current between matched ota_agc cells, gm4 two cells sharing igm4.
     - benches/r3_reach.sp (row agc_reach)
     - Met: margin 50.0%, 50.5% and 36.0% of Gm1 (run G, extracted core).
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
     - Not met at ff_hot: gm4 inputs -65 mV, gm1 and gm2 inputs -44 and -40 mV, their tails -23 and -26 mV. tt holds with 11 mV and ss_cold with 34 mV (run G). Three attempts on sizes cleared every entry but raised the losses until the start failed or overshot (doc/failures.rst, inputs out of saturation at ff_hot).
   * - R6
     - A gap in osc gives a wrong code with done.
     - major
     - en synchronised into trim_ctrl, invalid periods repeated, fail after three in a row, watchdog.
     - tests/test_trim_ctrl.py
     - Met: the logic tests of tests/test_trim_ctrl.py pass (run G's tree, `python3 -m pytest -q tests`).
   * - R7
     - Off trim switches leak at ff_hot and add distortion.
     - minor
     - T-switches with the middle node pulled to vdd while off.
     - benches/thd.sp at codes 64 and 0
     - Met: -57.2, -51.3 and -49.2 dBc at code 0 and -56.2, -50.5 and -48.5 dBc at code 64 at tt, ss_cold and ff_hot (run G, extracted core).
   * - R8
     - CI time of the loop runs.
     - minor
     - Start with en, stop 16 periods after done, five loop runs, back-annotated drawn cells.
     - run G's run folders, README section Bench times
     - Not met: the loop bench's slowest run took 18.0 minutes against its 15-minute bound (run G, with the crossings sharing the cores for its first 20 minutes).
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
     - Met (run G's tree).
   * - C2
     - The b6 decision was taken during growth.
     - major
     - trim_ctrl waits 100 osc edges before its first count.
     - tests/test_trim_ctrl.py, loop bench
     - Met: the loop trims at every corner, codes 59, 30 and 93 (run G).
   * - C3
     - After a short disable the held peak released the start before the oscillation grew.
     - major
     - The detector holds pk low and the coupling nodes at vcm until its ready timer has run after en.
     - benches/startup.py, re-enable case
     - Met: 39, 46 and 29 cycles, overshoot 13.3%, 0% and 1.9% (run G).
   * - C4
     - Drift was judged at code 64.
     - major
     - The drift bench holds the code the search selects at 27 C and 1.2 V.
     - benches/drift.py (row drift)
     - Met: within +2.7% and -3.9% at every process (run G).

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
     - Met: the reading moves 0% with the input common mode 30 mV above and below vcm and with 20 mV of differential DC, at -40, 27 and 105 C (run G). Amplitude with 8 mismatch samples: 249.7 to 256.7 mV at tt, 247.9 to 255.0 mV at ss_cold, 242.8 to 249.9 mV at ff_hot (run G, extracted core).
   * - L2
     - gm1, gm2 and gm4 inputs out of their window at ff_hot; the start never ended there.
     - blocker
     - gm1 and gm2 inputs at W/L 5/4: Vgs 0.44 V at tt, 0.48 V at ss_cold and 0.41 V at ff_hot, 70 mV of movement.
     - benches/r5_headroom.sp, crossings
     - The start ends at every corner (run G) and at every crossing (short decks of the macro, doc/failures.rst). The peak headroom at ff_hot is still short (R5).
   * - L3
     - Oscillation stops at 1.08 V and 105 C; integrator tail without headroom.
     - blocker
     - NMOS input pair in the integrator (468, 382 and 541 mV on its tail at tt, ss_cold and ff_hot), stacked long clear switches, and a start timeout.
     - benches/drift.py, benches/r5_headroom.sp, crossing ff_hot_low
     - Met: every drift point oscillates, -3.9% at worst (run G), and the amp bench settles at 233.9 mV at ff, 1.08 V and 105 C (run X3).
   * - L4
     - Start-up overshoot of 44 to 155%.
     - major
     - Preset near equilibrium, boost removed at release, release tap below rep by the detector's lag, resets on every fall of en.
     - benches/startup.py (five cases)
     - Met in 14 of the 15 case and corner pairs: at most 13.5% and 48 cycles (run G). Not met in the supply ramp with en high at ff_hot, 25.2%, where the start timeout ends the start at 46% of the final amplitude (doc/failures.rst, start timeout and the late kick of the ramp case). The supply detector and the hold of the start latch took the ramp case from 156% at tt and 180% at ff_hot (run D) to 13.5% and 25.2%.
   * - L5
     - Four common-mode loops on n2.
     - major
     - One loop per node; ota_agc loads mirrored from its own tail, load references cascoded to the tails' drain voltage.
     - benches/cmfb.py (gm1's loop and n2's loop with the ota_agc cells), amp's cm_n1_mv and cm_n2_mv
     - Stability met: 64.6 and 65.3 deg at tt, 71.6 and 72.6 at ss_cold, 56.4 and 57.8 at ff_hot (run G). The 10 mV window is not met everywhere: n1 at -12.6 to -19.2 mV at ss_cold and n2 at +3.5 to +16.9 mV at ff_hot (run G, amp with 8 samples), within 10.6 mV at tt.
   * - L6
     - Trim range off-centre, and a rail code reported as done.
     - major
     - Fixed capacitance re-centred on the extracted array; trim_ctrl raises fail for a rail code more than half a step from 512, which is 2 counts at code 0 and 1 count at code 127 (N1).
     - loop bench, tests/test_trim_ctrl.py (test_search_beyond_range_fails), logic bench (beyond_slow, beyond_fast, top_rail_short)
     - Met: codes 59 at tt, 30 at ss_cold and 93 at ff_hot, 28 and 100 at 27 C and 1.2 V (run G, extracted). The logic tests beyond each end pass, and the logic bench's rail cases end in fail (LOGIC_RUN).
   * - L7
     - Losses at 25 to 27% of Gm1.
     - major
     - ota_agc's sense resistors removed, detector coupling of 0.2 uS per side.
     - benches/r3_reach.sp (gloss_pct)
     - Not met: 21.9%, 20.9% and 36.6% at tt, ss_cold and ff_hot (run G), against 8%. The reach margin stays above 36%.
   * - L8
     - CI at 36 minutes.
     - minor
     - Start with en, stop 16 periods after done, freq_trimmed at ss_cold and ff_hot only, back-annotated extraction, trim units one instance per bit.
     - run G's run folders
     - Not met: CI on a clean clone took 43.9 minutes on 8 cores and 298 CPU minutes (run H, README section Bench times).
   * - L9
     - Amplitude spread with mismatch.
     - major
     - A mismatch study with one block's devices varied at a time (short decks at tt, four seeds each) gave 249.2 to 254.6 mV for the detector alone, 251.8 to 254.3 mV for the integrator alone and 245.9 to 256.0 mV for the core alone, whose spread was mostly gm1's offset seen as differential DC by the study's peak measure. The bench's own measure removes DC.
     - amp row, 8 samples, with pk_minus_rep_mv per sample
     - 3 sigma of the 8 samples is 3.0% of 250 mV at tt, 2.9% at ss_cold and 3.1% at ff_hot, against 2.5% (run G).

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
     - A release follower on a tap 31 mV under the replica's tap, in a 9.2 MOhm chain from vcm to vamp, 28 mV under rep.
     - benches/r1_detector.sp (rel_minus_rep_mv), startup's release_pct
     - Met: rel sits 27.3 to 28.2 mV under rep at every corner and temperature (run G); the start ends at 91 to 95% at tt, 95 to 96% at ss_cold and 84 to 86% at ff_hot, except the ramp case at ff_hot, which the timeout ends at 46% (run G).
   * - V2
     - The coupling caps pass n2's common-mode rise after enable.
     - blocker
     - Coupling nodes held at vcm, pk held low and the start latch held set until a 6 us timer after the bias is up and the supply is above about 0.97 V.
     - benches/startup.py (re-enable, enable after 1 ms with the bias off)
     - Met: no early release in those cases or in the supply ramp with en high (run G).
   * - V3
     - The input window used 125 mV where quadrature gives 177 mV.
     - major
     - gm1 and gm2 inputs centred at 0.44 V at tt with 70 mV of movement over the corners.
     - benches/r5_headroom.sp, crossings
     - Met at tt and ss_cold; not at ff_hot (R5, run G) or at the hot crossings (run X3).
   * - V4
     - The coupling divider's mean error was missing from the amplitude budget.
     - major
     - The replica at three discharge units, where its offset against the bursting followers stops moving with temperature, with its gate on a tap 20 mV under vamp that takes up the divider and the offset left at that ratio.
     - benches/r1_detector.sp, amp row
     - Met: within 1.3% at every corner and temperature (run G, R1).
   * - V5
     - The detector's pole sits below the loop's required natural frequency.
     - major
     - Boost removed and integrator preset at release, so the loop does not catch growth.
     - benches/startup.py
     - Met where the start ends by the release level: settling in 29 to 48 cycles with at most 13.5% overshoot (run G). The envelope model agrees at ss_cold (45.3 cycles in both) and rings longer than the macro at tt (44.3 against 32.0 cycles) and ff_hot (52.1 against 29.9), run M1.

Findings met in the model and logic work
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 14 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Bench or test
     - Result and run
   * - N1
     - trim_ctrl's rail limit of 2 counts is a whole step at code 127, where a step is about 2 counts.
     - minor
     - 2 counts at code 0 and 1 count at code 127 (doc/failures.rst, top rail limit).
     - tests/test_trim_ctrl.py, logic bench (top_rail_short)
     - Met: the part 1.2 steps beyond code 127 ends in fail in the logic tests (pytest in CI), and top_rail_short ends in fail in the logic bench (run L2).
   * - N2
     - The trim array is not additive. A bit's share changes with the state of the other bits, so the steps run from 0.08% (code 47 to 48) to 1.46% (code 15 to 16) at tt, against the 0.68% step of the plan's frequency budget. At ss_cold the code nearest 500 kHz in the model, 31, sits on a 1.18% step.
     - major
     - None yet. The frequency rows hold at every corner (run H), but a part trimmed on the worst step can be 0.73% off from quantisation alone. The model bench measures the array as signed off, which is the extracted one; the same AC on the schematic array is the next step, to tell the drawn coupling between bits from the switches' own.
     - make model-codes, the model's array against the AC of the extracted array
     - Not met: worst step 1.46% at tt, 1.42% at ss_cold (run M1, doc/model.rst). Open item trim-steps.
   * - N3
     - At tt, 1.08 V and 105 C, inside the operating box but not a locked corner, the start grows about 1.6% a cycle, ends by the timeout, and overshoots.
     - major
     - None yet. It is the same mechanism as the supply-ramp case at ff_hot (startup_overshoot): the timeout ends the start before the envelope has grown.
     - make model-envelope, and one macro run at that point
     - Not met: the macro overshoots 24.2% and settles in 90.4 cycles; the model hunts after the release (run M1, doc/model.rst). Open item startup-box.
   * - N4
     - The model's start-up rings longer than the macro's after the release at tt and ff_hot.
     - minor
     - Explained, not mended: with vctl held, the macro's envelope returns to its level with a 20 us time constant and the model's with 28 us, so the macro's core limits the amplitude 1.4 times more strongly and its AGC loop is better damped. The detector block and the model's detector agree on a step of the amplitude. Which part of the core carries the extra limiting is not traced (doc/model.rst, runs Z1 to Z3).
     - model bench (model_startup_cycles beside circuit_startup_cycles)
     - Open: 44.3 against 32.0 cycles at tt, 52.1 against 29.9 at ff_hot, equal at ss_cold (run M1); 37.0 against 26.7, 39.2 against 27.0 and 33.0 against 40.4 cycles with the third revision's start (run R). Open item review-N4.


Findings of the drawn core and the third revision
-------------------------------------------------

Runs named here: run R is CI (`.ci/run`) on a clean clone of commit 565b939 with an empty HOME, exit 0 after 36.2 minutes; run P is `signoff run signoff/maaratone.toml` of an earlier tree of this revision (README, section Results); run X4 is the start conductance over the box (doc/crossings.rst); runs W1 and Y are the model's start window (doc/model.rst) and the tolerance comparisons (README, section Benches); runs I0 to I6 are the idle-current runs (doc/failures.rst, supply current with en low). Runs S to S4 are later CI runs: S, S2 and S3 stopped on a time step too small with looser settings, and S4, on commit ba92d2e, repeats run R's decks but for thd's shorter span (README, section Benches). Runs B1 to B4 are the numerics trials (README, section Benches), runs Z1 to Z3 trace the model's ringing and run E2 is the model's envelope record (doc/model.rst).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 14 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Bench or test
     - Result and run
   * - T1
     - The start depends on a timer and on typical losses: the supply ramp at ff_hot overshot 25.2%, and the losses run from 17 to 46% of Gm1 over the box.
     - blocker
     - The timeout became a watchdog at three times the slowest release or more, so the comparator alone ends a normal start. The boost was set from the model's start window (x from 4% up to 15%) to an x of 9.5 to 10.7% at the three corners. A fast attack (a switched 15% damping on n2 while pk stands above att) bounds what is left.
     - benches/start_x.sp (start_window row, and make crossings at the box), startup bench (startup_overshoot, startup_settle and startup_watchdog rows), make model-window
     - Met at the three corners: every start case released by the comparator, settling in at most 41.5 cycles with at most 11.8% overshoot, and x at 10.6, 10.2 and 9.5% (run R, extracted). Not met over the box: x is 2.7% at tt and 1.0% at ff at 1.08 V and 105 C, below the window, after three recorded attempts on the boost (run X4, doc/failures.rst). The box's enable and ramp cases miss at tt and ff at 1.08 V and 105 C (not settled, or never grown) and at ss at 1.32 V and -40 C (22.6 to 23.6% overshoot at code 64), run X4. The model's envelope record with the new start (run E2, doc/model.rst) settles at every point and shows overshoot over 20% at the same two points. Open item startup-box.
   * - T3
     - The macro drew 8.9 to 15.8 uA with en low, through the preset diode and the integrator into the clear switches.
     - minor
     - The vset diode opened at its source, vset, the integrator's tail node and pk held low, d1 lifted and the detector's followers opened at their drains, each by an en-gated switch.
     - benches/idle.sp (idle_current row)
     - Met at tt (0.10 uA) and ss_cold (0.004 uA), not at ff_hot (3.37 uA, runs R and S4), where leakage of off devices is left. Series switches in every path above 50 nA, with ota, ota_agc and trim_array redrawn, reached 1.17 uA, but CI of that tree (run S5) stopped four amp samples on a time step too small, so it was not merged; grounding n1 as well reached 0.93 uA and slowed the start (doc/failures.rst). Three attempts recorded. Open item maaratone:spec:idle_current.
   * - T4
     - CI took 335 CPU-minutes on a clean clone, more than a 2-core machine gives in 120 minutes.
     - major
     - The tolerance per bench (runs Y), spans cut to what settling needs (amp, thd, current and drift kicked to the amplitude after ready, start windows of 160 us), the re-enable case in the enable case's deck, and the r7_trim_leak bench given a row.
     - .ci/run under a timer of user and system time, README section Bench times
     - Not met: 245.9 CPU minutes and 36.2 minutes (run R) and 260.2 and 39.7 on the same decks (run S4), against 334 and 48.6 in run K. The looser settings of runs B1 to B4 and CI runs S to S3 stopped decks on a time step too small and were taken back, so three attempts are recorded (README, section Benches). Open item ci-time.
   * - S3
     - A fast attack that dumps charge on the integrator swings the steering fully to gm3 and kills the oscillation.
     - major
     - The attack is a resistor across n2, switched by its own comparator, and never touches the integrator. It is 15% of Gm1, so it turns the envelope but cannot stop it.
     - startup bench, attack_trips row on the amp bench with 8 samples at each corner
     - Met: every start case at the three corners settles with the attack in the macro, and the attack never trips in the settled state of the 24 mismatch samples (attack_trips 0, run R). In a start wound up by a simulation artefact the attack turned the envelope 13 times over 80 us and never stopped it (doc/failures.rst).
   * - S4
     - The plan's CPU table did not close: 224 core-minutes planned against 335 measured.
     - major
     - A measured table of each bench's CPU time in the README, and the whole run measured as user and system time. The unit-switch array and the second range are not built yet, so their share is not in it.
     - as T4
     - The table is in the README (section Bench times, run S4); the measured total is over 180 CPU minutes (T4).
   * - U1
     - The start latch (two cross-coupled NOR gates) could settle in its released state in one solver step at the hold edge, with release low, so the start went unboosted and the integrator wound up. It was seen at reltol 1e-3 and again at 5e-4, never at 1e-4 or 2e-4.
     - minor
     - None kept. 75 fF on q and qb, then weak cross-coupled devices with and without them, each removed the flip in short decks, but the weak devices with the capacitors stopped six of 24 amp samples on a time step too small at 1e-4 in CI, and alone stopped one of those six. The full-strength pair stays, and the benches that cross the hold edge keep the tolerances of run R, where it was not seen (amp, startup and model at 1e-4, drift at 3e-4, thd and current at 5e-4).
     - amp bench (attack_trips and the envelope's move over the window), startup bench
     - Open: runs B2 to B4, S and S2 (doc/failures.rst, start latch released at the ready edge). CI run S3 runs the pair of run R.
   * - U2
     - Box start cases used code 64. Slow parts trim lower and overshoot more at 1.32 V, -40 C. The kick is 15 fC, not 1 mV.
     - minor
     - None. Start rows met at three corners only.
     - make crossings
     - Open, startup-box.
