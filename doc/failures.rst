Design failures
===============

Each entry is a failure met while the first-cut circuit was brought up at the typical corner, with its cause and the fix that went in. Every figure is from the schematic. Where a line names a bench, the figure comes from that bench under `signoff sim` or `signoff run`; the other figures come from short ngspice decks run outside the project while the block was designed, and those decks are not kept.

Tail output resistance in parallel with the degeneration
--------------------------------------------------------

- Seen: gm1 measured 29.3 uS with 69.5 kOhm of rppd, above the 2/R = 28.8 uS that a degenerated pair can reach (ota DC sweep at tt).
- Cause: the two tail sources (L = 2 um) carry the signal current through their output resistance, which sits in parallel with the degeneration resistor. It made a fifth of Gm depend on the tail's output resistance rather than on rppd.
- Fix: tails and their mirror at L = 4 um, and the degeneration retuned to two 39 kOhm halves for 25.0 uS. The remaining share still moves Gm away from 1/R_rppd and is a drift contributor to watch at the corners.

Output conductance too large for the AGC to start at a sane steering
--------------------------------------------------------------------

- Seen: the core did not oscillate until 90% of ibagc was steered into gm4 (open-loop core runs at tt).
- Cause: each OTA output had about 2.6 uS per side (PMOS loads at L = 2 um, 2.36 MOhm sense resistors, short input devices). The loss on n1 and n2 added to 36% of Gm1.
- Fix: PMOS loads at L = 4 um, sense resistors of 4.7 MOhm, gm1 and gm2 inputs at L = 2 um. The loss fell to 1.8 uS per side for ota and 1.5 uS for ota_agc, still about 25% of Gm1 in all.

Explosive start and limit cycles with a starved gm3
---------------------------------------------------

- Seen: with gm3 and gm4 as one cell each, the amplitude grew from 0.1 V to 0.68 V in five cycles, the loop then killed the oscillation, and the pattern repeated (closed-loop runs at tt).
- Cause: cancelling the loss needs Gm4 well above Gm3, so gm3 ran at a small fraction of ibagc. A degenerated cell at small current compresses at 125 mV per side, so the damping fell as the amplitude grew and the net negative conductance rose with amplitude.
- Fix: gm4 is two ota_agc cells that share igm4. At the operating point each gm4 cell carries less current than gm3, so it is gm4 that compresses, and the amplitude limits softly even with the integrator held. The clamp's start value then bounds the overshoot.

Held peak could not follow a falling envelope
---------------------------------------------

- Seen: after an overshoot the integrator kept reducing gm4 for about 100 us after the oscillation had died, and a limit cycle followed.
- Cause: 9 nA of discharge on 10 pF lets pk fall by under 1 mV per microsecond, much slower than the envelope decays.
- Fix: two 25 nA units per side on 10 pF. The replica was reset to nine units (k = 4.5) so that the amplitude settles at 251 mV at tt with the integrator's systematic offset included.

Release comparator too slow to trip
-----------------------------------

- Seen: the clamp stayed on with pk 3 mV above rep, and the amplitude stayed at the clamp's 304 mV.
- Cause: the single-stage comparator gives well under a volt for a few millivolts of input.
- Fix: a second gain stage against half the tail current before the latch.

Common-mode loop of gm1 and gm2 under 45 degrees
------------------------------------------------

- Seen: 32 deg at tt, 30 deg at ss_cold and 42 deg at ff_hot (cmfb bench).
- Cause: the gate capacitance of the CM sense device against the 2.35 MOhm sense resistors puts a pole near the loop's 420 kHz crossover.
- Fix: 0.1 pF of cap_cmim across each sense resistor. The cmfb bench gives 63.8 deg at tt afterwards. The capacitors add about 0.1 pF per side to the integrator load, which the trim absorbs.

Clamp released while the bias was still starting
------------------------------------------------

- Seen: with the real bias block, the clamp was already released 4 us after en, the integrator started from 0 V and the amplitude overshot by 167%.
- Cause: until ibint flows, the release comparator is unbiased and its output floats low, which reads as pk above rep.
- Fix: a 50 nA pull-up (0.15/40 um PMOS) holds the comparator output high until the comparator is biased.

Analog clock made the loop bench too slow
-----------------------------------------

- Seen: the loop bench had not finished 900 us after 20 minutes at tt. A 30 us slice took 48 s with a PULSE clock, 24 s with a smooth analog clock and 8 s with a digital oscillator.
- Cause: every clock edge through the adc bridge forces new analog iterations, 32 times a microsecond.
- Fix: the 16 MHz clock, which drives only trim_ctrl, comes from a digital oscillator with 1 ns edges. The bench therefore does not feed the clock through a source resistance, which is a stated deviation.

Time reversal in the Icarus co-simulation
-----------------------------------------

- Seen: the first loop run reached code 37 with done and 0.28% frequency error at tt, but ngspice printed twelve "time reversal in Icarus Shim VPI" errors, which void the run.
- Cause: when ngspice rejects a time step that crossed a clock edge, Icarus has already advanced past it and can't step back.
- Fix: the loop bench runs trim_ctrl through Verilator (vlnggen), whose shim evaluates on input changes without a clock of its own. Icarus still runs the logic tests.

Start-up overshoot of the first cut
-----------------------------------

- Seen: 44% overshoot after the enable edge, 155% after a 100 us supply ramp with en high and 153% after a re-enable at tt. In the last two the oscillation stays below 1 mV for about 100 us and then grows to 450 to 630 mV within a few cycles.
- Cause, as far as it is known: after release the integrator needs about four cycles to take back the start value of the steering, while the envelope grows 22% a cycle. A faster integrator (2 to 4 times the tail current) or a larger zero resistor made the AGC loop ring instead. The late growth after the ramp and the re-enable is not yet understood.
- Fix: the second revision of the amplitude loop (below) replaced the clamp with a preset integrator and a start boost that ends at a release level. The late growth after the ramp and the re-enable came from the kick landing before the bias was up.

Oscillation stops at 1.08 V and 105 C in the first cut
------------------------------------------------------

- Seen: with the trimmed code held, the oscillation decays at 1.08 V and 105 C at every process, and the AGC does not settle at 1.32 V and -40 C (drift bench).
- Fix: the second revision moved the integrator to an NMOS input pair and re-sized the gm1 and gm2 inputs for their Vgs window (below).

Revised amplitude loop
======================

The entries below were met while the second revision of the amplitude loop was brought up at tt, ss_cold and ff_hot. The figures come from short ngspice decks of the whole macro at code 64, run outside the project with the kit's corner libraries, and those decks are not kept.

Load mirrors read 9% strong through DIBL
----------------------------------------

- Seen: with the ota_agc cells' own CMFB removed, n2 sat 268 mV above vcm and the oscillator never started. After the first resize, the common mode of n1 and n2 still sat 20 mV from vcm.
- Cause: the NMOS that feeds each load diode had its drain at the diode's 0.8 V, while the tails and the bias diode sit near 0.3 V. In moderate inversion DIBL made that reference 9 to 14% stronger than the tails, so the loads sourced more than the pairs sank and gm2's CMFB ran out of range.
- Fix: the load references are cascoded by a copy of the input device with its gate on vcm (ota) or on the shifted inputs (ota_agc, in two halves so the signal cancels), which puts their drains where the tails' drains sit. The CMFB part of the ota's loads went from 2.5 to 5 uA, because the residual common-mode error is nUt times the CMFB part's share of any mirror error.

Start latch released at the first edge of en
--------------------------------------------

- Seen: q fell 0.2 us after en, with pk 0.6 V below rel.
- Cause: while the comparator had no tail current, cout floated high, and the second stage read that as pk above rel.
- Fix: a no-bias clamp holds cout low until ibias carries current, as in the slicer.

NMOS integrator could not reach the steering reference
------------------------------------------------------

- Seen: the amplitude ran to 700 mV with vctl stuck at 0.57 V.
- Cause: the NMOS pair's output cannot go below pk - Vgs (0.57 V), while the PMOS steering pair was referred to a diode at 0.24 V.
- Fix: matched NMOS followers take vctl and a reference vpre at the loads' balance level down by one Vgs into the steering pair, which also keeps the pair's common source 0.2 V under vdd at 1.08 V.

Preset equal to the steering reference grew the envelope 40% a cycle
--------------------------------------------------------------------

- Seen: with vctl preset to vpre the envelope grew 30 to 40% a cycle before release and overshot by 60%.
- Cause: at balance the two gm4 cells outweigh gm3. The small-signal equilibrium of vctl sits about 40 mV under vpre at tt, and the settled one at 39 mV under it, because the cells' compression cancels.
- Fix: a second diode at twice the current density (vset) presets vctl 40 mV under vpre. The boost is a separate 625 nA in gm4's follower, which ends with q.

Second stage could not read the NMOS comparator
-----------------------------------------------

- Seen: the start ended at once after the detector was ready, with pk 100 mV under rel; at ss_cold it then never ended, with coutb at 0.87 V.
- Cause: the NMOS comparator's low output sits at its tail, about pk - Vgs (0.47 V), which already turned the NMOS second stage on. With a PMOS second stage, a 250 nA sink lost against the pull-up at ss_cold.
- Fix: a PMOS second stage against a 500 nA sink.

Clear switches leaked into the loop filter at ff_hot
----------------------------------------------------

- Seen: at ff_hot the loop settled with pk 19 mV under rep and the amplitude at 192 mV.
- Cause: the two switches that empty vctl and vz while en is low (1u/0.5u) leaked 22 nA each at 105 C with 1 V across them, a third of the integrator's output current.
- Fix: each switch is a stack of two 0.5u/4u devices, which leaks 2.2 nA. The timer and pk reset switches were lengthened for the same reason.

Detector lags a growing envelope
--------------------------------

- Seen: with the release follower 15.6 mV under rep, the start ended with the envelope already 15% above its target.
- Cause: while the envelope grows, each follower must also charge the hold capacitor, so pk sits nUt ln(1 + slope / droop) under its steady reading, about 40 mV at 17% a cycle and 4 mV a half period of droop. The ratio does not depend on the hold capacitor.
- Fix: the release tap sits 31 mV under vamp. With the boost removed at release the envelope stops growing, and the integrator takes the rest.

Boost wired into the latch
--------------------------

- Seen: the envelope decayed while q was high, faster than without the boost.
- Cause: the boost's internal node was named like a node of the latch, so its sink was joined to the latch.
- Fix: renamed. The startup bench prints the amplitude at release, which shows a boost that does not act.

No start at ff, 1.08 V and 105 C
--------------------------------

- Seen: in the crossings (`make crossings`, corner ff_hot_low) the amplitude stayed at 0.5 mV. The start latch held the preset and boost, and the envelope decayed under them.
- Cause: at 105 C and 1.08 V the loads of gm1 and gm2 sit close to triode and the losses on n1 and n2 grow to 45% of Gm1 (r3_reach's gloss_pct). The preset is fixed near the equilibrium of the corners, so preset and boost no longer give growth, pk never reaches rel, and nothing ended the start.
- Fix: a timeout ends the start about 110 us after the bias is up (45 us at ff and 105 C) if pk has not reached rel. The integrator then takes the steering toward gm4 and the oscillation grows (230 mV at 180 us in a short deck of the macro at that crossing).

Start never ended at ss, 1.32 V and -40 C
-----------------------------------------

- Seen: in the crossings (corner ss_cold_high) the amplitude ran to 530 mV with pk 140 mV above rel.
- Cause: the no-bias clamp's detector (2u/4u, about 0.4 uA) lost against its minimum-size pull-up at 1.32 V and -40 C, so the clamp held cout low although the comparator was biased.
- Fix: the detector is 8u/4u and the second stage's sink 1 uA. The same deck then settles at 261 mV.

Start latch on a supply ramp with en high
-----------------------------------------

- Seen: on a 100 us supply ramp with en tied high, q was never set, so there was no preset and no boost. The kick died, growth started near 240 us and the envelope overshot by 155% at tt and 196% at ff_hot (startup bench, ramp case, run directly at each corner during the bench's development).
- Cause: with en high through the ramp, nothing sets the latch. Its two capacitors only bias a fast power-up, and on a slow ramp the latch settles at random.
- Attempt 1: nob, high until the bias carries current, was added as a third set input of the latch. In a short deck of the ramp case q was then set, but it was released again at 42.7 us at tt, with vdd near 0.5 V, because the release comparator's second stage reads low at that supply. At ff_hot q was never set. The amplitude still did not settle at tt (263 against 247 mV at 341 us) and overshot by 182% at ff_hot, so the change was taken back.
- Attempt 2 (the fix): a supply detector in the peak detector compares vdd with rep through a 16u/2u PMOS against a 25 nA sink. Because rep sits a follower's Vgs under vamp, the NMOS and PMOS thresholds cancel, and it trips at 0.97 V at tt, 0.99 V at ss_cold and 0.93 V at ff_hot (a short deck ramping vdd to 1.32 V). Until then the ready timer is held at 0, and its output rdy now goes to the integrator, whose latch is set by hold = nand(en, rdy) in place of enb. The no-bias clamp, the coutb pull-up and the latch capacitors went, because hold covers what they did. The ramp case then settled in 37.6 cycles with 15.9% overshoot at tt and 37.7 cycles with 6.6% at ss_cold in a short deck of the macro; two more failures at ff_hot came out on the way (the next two entries). In run G the ramp case reads 35.7 cycles and 13.5% at tt, 35.1 cycles and 0% at ss_cold, and 34.4 cycles and 25.2% at ff_hot, where the start timeout still ends the start at 46% of the final amplitude. The overshoot row stays open for that case.

Release comparator misread at 1 V
---------------------------------

- Seen: with the supply detector in, the ramp case at ff_hot released the start at 75 us, 3 us after the detector tripped at 0.94 V, with pk 27 to 75 mV under rel.
- Cause: cout's low level is the comparator's tail plus a saturation voltage, about 0.58 V at ff_hot, so at 1 V the 2u/2u PMOS second stage had 0.42 V of gate drive and lost against its 1 uA sink. The sink had been raised to 1 uA to beat the coutb pull-up, which the hold made unnecessary.
- Fix: the sink is back at 500 nA. An 8u/1u PMOS against the 1 uA sink read correctly as well, but at ss, 1.32 V and -40 C it released the start later, at 120% of the final amplitude with 25% overshoot in the enable case against 110% and 18% before. With the 500 nA sink that case reads 113% and 20.7%, and the ramp case at ff_hot keeps q set until pk reaches rel (short decks of the macro).

Start timeout and the late kick of the ramp case
------------------------------------------------

- Seen: with the comparator mended, the ramp case at ff_hot overshot by 26% (short deck of the macro). The start timeout had ended the start at 42% of the final amplitude, because the bench's single kick at 107 us came 33 us after the detector was ready there.
- Cause: the timeout's charging current follows the bias cell, 10 nA at ss_cold, 23 nA at tt and 44 nA at ff_hot, so the timeout is 54 us after the detector is ready at ff_hot, while the envelope needs about 48 us from a 1 mV kick to reach rel.
- Attempt 1: six 1u/2u devices in series in place of the 1u/10u source, to share the mirror diode's length. The spread stayed (7, 17 and 34 nA), so it was taken back.
- Attempt 2: a 0.5u/10u source, which doubled the timeout to about 100 us at ff_hot. The ramp case passed at every corner, but in the sign-off run of the working tree (run F) the drift bench's points at 1.08 V and 105 C had not settled by 150 us (tt and ff_hot read -4.09% and -4.08%) or not started at all (ss process), because the timeout is what ends the start there. At ff, 1.08 V and 105 C the enable case took 107 cycles against 86 with the short timeout. Taken back.
- Fix: the timeout is back at 1u/10u. The ramp case's single kick after the ramp was the cause of the miss: in a part, noise starts the growth as soon as the core has gain, between 70 and 105 us on this ramp depending on the corner. The ramp case now kicks every 10 us from 70 to 100 us and at 107 us, and settled in 17.5 cycles with 2.4% overshoot at ff_hot, 32.4 cycles with 17.3% at tt and 29.8 cycles with 0% at ss_cold in a short deck of the macro with the schematic cells. In the bench with the drawn cells (run G) the ramp case at ff_hot still overshot by 25.2%, because growth there only starts near the end of the ramp, after the timeout has begun; the overshoot row stays open for that case (open).

Detector reading moved with temperature
---------------------------------------

- Seen: r1_detector read -6.0% at 105 C at tt and -8.0% at 105 C at ss_cold against its 4.4%, while every corner was within 1.4% at 27 C (run D).
- Cause: two things. The replica ran at six times one follower's mean current. Its offset against the bursting followers stops moving with temperature where that ratio is about e^-0.5 times the burst-to-mean ratio (4.7 at 27 C), so near 2.9, and at six pk - rep moved by 8.6 mV from -40 to 105 C at tt. The 1u/2u pk reset switch also leaked 13 nA at ff and 105 C, a sixth of the discharge current (4.4 nA at tt, 1.3 nA at ss), which pulled pk 5 mV low and made the corners disagree at 105 C.
- Attempt 1: the replica and release followers carry 3 units each, the replica gate sits on a tap 18.75 mV under vamp to take up the coupling divider and the offset left at that ratio, the release gate 31.25 mV under it, and the reset is two 0.3u/0.13u devices in series (0.25 nA at ff and 105 C). The spread over temperature fell to about 1.3 mV, but the 27 C error read +2.0% at tt and +2.6% at ff_hot, so the tap was moved.
- Attempt 2 (the fix): the replica tap sits 20.3 mV under vamp, because rep moves about 0.89 mV per mV of tap. r1_detector then read -1.34 to +1.17% at every corner and temperature, rel stayed 27.3 to 28.2 mV under rep, and amp read 254.2, 252.3 and 246.4 mV at tt, ss_cold and ff_hot against 250.9, 260.2 and 242.5 mV before (`signoff sim` of r1_detector and amp at each corner on the schematic detector, without mismatch).

Inputs out of saturation at ff_hot (open)
-----------------------------------------

- Seen: r5_headroom at ff_hot read -44 and -40 mV on the gm1 and gm2 inputs, -23 and -26 mV on their tails and -65 mV on the gm4 inputs, while tt and ss_cold passed (run D).
- Cause: with the gate 135 mV above the drain at a peak, an input entry needs a threshold near 0.23 V (0.25 V for gm4 at balance) whatever its W/L, and long sg13_lv NMOS have 0.15 to 0.18 V at ff and 105 C. The constant-gm current also rises from 14 to 20.7 uA there, which puts the 5u/4u inputs in strong inversion (their V_P - V_S rises 116 mV against 34 mV of V_DS) and takes the tails' headroom. The PTAT shift of ota_agc covers about a third of gm4's threshold fall.
- Attempt 1: ota inputs 40u/0.5u in 1 um fingers (where this kit's threshold is highest) with the degeneration halves at 141u for the same Gm1, ota_agc inputs 10u/0.35u. Every entry passed, worst +11.9 mV at ff_hot, +86 mV at tt and +34 mV at ss_cold, but the short inputs' low Early voltage raised the losses from 21.8 to 30.4% of Gm1 at tt and from 36.6 to 48.7% at ff_hot. Not kept.
- Attempt 2: as attempt 1 with ota_agc inputs 20u/0.3u and 156k shift resistors, for gm4's matching. The worst entry was +13.8 mV at ff_hot, but in the amp bench at tt the preset and boost no longer gave growth, the start ended on its timeout and the amplitude read 119 and 204 mV in two mismatch samples. Not kept.
- Attempt 3: as attempt 2 with the ota_agc degeneration at 2 x 67k, which raised Gm4 at full steering from 20.2 to 25.7 uS at tt. Headroom passed and agc_reach rose to 61, 42 and 65%. The amplitude read 246 to 252 mV at tt and 234 to 241 mV at ff_hot in two samples, but at ff_hot growth started only on the timeout and the envelope peaked about 73% over its settled value, against under 1% in the design. Not kept.
- These attempts changed sizes only, with the drawn cells' capacitance back-annotated onto the new sizes, in r5_headroom, r3_reach and amp. Closing the row needs a change of topology for gm1 and gm2 (an input shift referred to a replica device, or cascoded inputs), with the start retuned to the losses it brings. The headroom row stays on the open list with its figure.

Operating point needed the transient fallback
---------------------------------------------

- Seen: with en low, the macro's operating point at ss_cold failed dynamic and true gmin stepping and source stepping, and ngspice fell back to a transient operating point. signoff noted the fallback for loop, amp and thd.
- Cause: with the bias off, the tails, the zero-current diodes (pb, pg, px in ota, pb in ota_agc, the consumers' diodes on every bias output, vpre, cpd and cd1 in the integrator, tpd in the detector), tcm, pr and the comparator's outputs were held only by off devices, whose leakage at ss and -40 C is below gmin.
- Attempt 1: NMOS pull-downs on every bias output and on the four core nodes. The operating point still fell back at ss_cold. With n1 grounded, the slicer's input pair is off and its cross-coupled load floats at zero current.
- Fix: power-down switches in every block, gated by en or enb, that hold each of those nodes at a rail while en is low: NMOS 0.3u/0.13u to vss (about 1 nA off at ff_hot) and PMOS 0.5u/1u to vdd (about 0.2 nA). n1 is lifted and n2 grounded in osc_core. tcm and pr in ota, and pra and prb in ota_agc, go to vdd, because the devices above them have their gates on vcm or on n2. The operating point then converged without the fallback at tt, ss_cold and ff_hot with en low, and at ss_cold with mismatch for seeds 1 to 10, 13, 18 and 21 (short decks of the macro). A scan of 24 seeds with the switches in ota, ota_agc, bias and osc_core alone still fell back for 5 of them, which the integrator's and detector's switches mended.

Power-down state latched at ff_hot
----------------------------------

- Seen: with the first set of power-down switches, the operating point with en low at ff_hot had n2 at 1.05 V, n1 at 0.13 V and 1.8 mA from the supply, and a transient from it stayed there.
- Cause: pra and prb were grounded. With n2 up, the cascodes of ota_agc's load reference pulled pb down, the loads turned on and held n2 up against its 0.3u/0.13u pull-down.
- Fix: pra and prb are lifted to vdd. The latched state is gone and the supply current with en low is 8.9 uA at tt, 5.5 uA at ss_cold and 15.8 uA at ff_hot (transient of the macro with en low, 40 to 50 us).

Supply current with en low
--------------------------

- Seen: with en low the macro drew 69 uA at tt before the power-down work (operating point of the macro at commit 9ab05e1's schematic).
- Cause: the detector's reset held pk at vss while the coupling nodes, and so the followers' gates, sat at vcm, and the two followers drew 24 uA each through two minimum-length reset devices. A first clamp that grounded the comparator's output drew 35 uA more through the comparator's input pair.
- Fix: the reset is two 0.3u/20u devices in series, which hold pk near vcm - Vgs at about 0.5 uA, and the comparator's outputs are lifted to vdd. The remaining 8.9 uA at tt flows from the vset diode and the integrator's pair into the clear switches on vctl, because the preset switches stay on while en is low. Gating the preset switches with en would remove it. No limit of the specification covers this current, and the item stays on the open list.

The idle bench (benches/idle.sp) has measured this current since. The runs named here are `signoff sim signoff/maaratone.toml BENCH` on the working tree:

- Run I0: idle at tt, ss_cold and ff_hot on commit 7dabf41 with the bench added.
- Run I1: the same after the change below.
- Runs I2 and I3: amp at tt and ss_cold without mismatch (`--samples 0`), on commit 7dabf41 and after the change.
- Run I4: bias and current at the three corners after the change, and current at ss_cold and ff_hot on commit 7dabf41.
- Run I5: startup at the three corners after the change and at tt on commit 7dabf41, from a copy of the configuration that runs the bench with `--jobs 2`, with the second revision's start timeout.
- Run I6: model at the three corners after the change.

The entry:

- Seen: 8.93 uA at tt, 5.51 uA at ss_cold and 15.78 uA at ff_hot (run I0).
- Cause: the device currents of run I0's transients (its decks with every device current saved) showed three paths through devices that are on. The vset diode fed the clear switches on vctl and vz through the preset switches (4.2 uA at tt, 9.3 uA at ff_hot). With pk and rep above threshold, the integrator's pair carried 1.8 uA at tt from the load diode d1 into vctl, and XMl2 copied it. The detector's followers, with their gates at vcm, fed the reset stack on pk (1.1 uA).
- Fix: a PMOS switch on enb opens the vset diode at its source (XMpds) and vset is grounded (XMpdg). At the source the switch has the whole supply as drive and drops 0.1 to 0.3 mV with en high. An NMOS switch at the drain first left the node between it and the diode free wherever vset was pulled above its diode level, and the model bench's release deck then needed the transient fallback at ss_cold. d1 is lifted (XMpdl) and the integrator's tail node tx is grounded (XMpdx), because with d1 lifted and tx free the operating point at ss_cold needed the transient fallback. A PMOS switch on enb opens the followers' drains (XMfsw in peak_detector), so the reset holds pk at vss and the integrator's pair stays off. The idle bench then gives 0.102 uA at tt, 0.004 uA at ss_cold and 3.34 uA at ff_hot (run I1), with no transient-op fallback at any corner, and the same within 0.05 uA for 8 mismatch samples at each corner (a copy of the configuration with samples = 8 on the row).
- Left open: what remains is leakage of off devices, and at ff_hot it stays above the 1 uA of the idle_current row. 2.2 uA of it is in the drawn cells. The power-down switches of ota and ota_agc hold tcm, pr, pra and prb at vdd, and the L = 4u mirror devices below them leak about 60 nA per square at ff_hot (1.7 uA in all). The trim arrays' off switches leak 0.44 uA at code 64, as much as with en high. Closing it needs series switches in those legs and a redraw of ota and ota_agc.
- Attempt 2: series switches on en in every leakage path above about 50 nA at ff_hot: the lifted tcm and pr legs of ota and the pra and prb legs of ota_agc (4u/0.13u NMOS, redrawn, both configurations SIGNOFF PASS), the trim arrays' mid-node pull-ups (from a PMOS supply switch, with a new enb port, redrawn), the integrator's XMi2 and XMf4 drains, the bias cell's XMC2 leg and the slicer's tail and no-bias detector. The idle bench then gave 0.050 uA at tt, 0.0039 uA at ss_cold and 1.17 uA at ff_hot, 1.16 to 1.19 uA over 8 mismatch samples, with amp_mv at tt within 0.01 mV. Left at ff_hot: 280 nA through gm2's inputs into the lifted n1, about 250 nA of small integrator paths, 156 nA in the trim arrays, 147 nA in the new switches themselves and 145 nA of PMOS loads into the grounded n2. The switches drop up to 11 mV with en high, and the start-up cases at ss_cold moved by up to 5.6 cycles and 3.3 points of overshoot, inside the rows (runs I7 to I12, `signoff sim` on the tree of commit 9f486f0, branch wip-idle2).
- Attempt 3: n1 grounded with en low as well, as n2 is, gave 0.93 uA at ff_hot. The core then starts from n1 at 0 V, and the enable case at tt took 34.7 cycles against 26.7 and the interrupt case 33.9 against 26.4; with n1 lifted and the rest kept it took 27.4. Taken back.
- Not merged: CI on a clean clone of attempt 2 merged with this tree (run S5) stopped four of the eight amp samples at ff_hot on a time step too small at reltol 1e-4 (33 to 136 us after the enable), where the decks of run R run through, so the macro keeps the switches of attempt 1 and the row stays open at 3.37 uA (best figure 1.17 uA, attempt 2).
- With en high: amp_mv at tt is 254.18 mV before and 254.19 mV after (runs I2 and I3), the supply current is 141.44 uA at tt and did not move at ss_cold and ff_hot, and the bias starts in 1.34, 2.14 and 1.19 us as before (run I4). At the enable edge the filter now starts from 0 V, where the clear switches had held vz at 0.12 V at tt, 0.03 V at ss_cold and 0.36 V at ff_hot against the vset diode (short decks of the macro, not kept), and pk starts from vss instead of vcm - Vgs. rep, which no device holds while en is low, also starts from another level (0.88 against 0.81 V at ss_cold), and the supply detector and rdy follow 0.8 us later there (short decks, not kept). At ss_cold the envelope therefore grows about 4 us later, and amp_mv, taken from 150 us while the envelope still settles, reads 252.14 against 252.43 mV (runs I2 and I3). With the second revision's start timeout, still in the tree then, the start-up figures moved by at most 2.8 cycles and 1.8 points (run I5), and the ramp case at ff_hot, which that timeout ended, went from 25.2 to 25.9%; the third revision's start was measured after this change (README, section Results). The model bench still meets model_agreement (0.153, 0.108 and 0.488%, run I6), but its 150 us record of the macro at ss_cold now ends before the envelope has settled, so it prints the record's length (62.3 cycles) as the macro's start-up, against 45.3 cycles in run M1.
- A 2u/0.13u follower switch let the start-up bench's cold case at tt stop with "timestep too small" at node vcm, 145 us after the enable with the oscillation settled, while the same deck ran through with a 1u or a 4u switch and with either block's change alone. The cold case is numerically fragile at that point, as it was with reltol=1e-3. The 1u switch is used.

Model 9.2% slow at ss_cold
--------------------------

- Seen: the model bench's first run at ss_cold gave 379.4 kHz at code 64 against the macro's 417.8 kHz (freq_error_pct -9.2%), while tt and ff_hot agreed within 0.5%.
- Cause: the core's operating point at ss_cold converged only through ngspice's transient fallback, which left the detector's ready timer low. The coupling switches then put the detector's 2 pF coupling capacitors on n2, and the AC run of the core read C2 1.9 pF high.
- Fix: the operating-point decks of the model bench hold the ready and timeout timers at the supply, the level they reach once charged, and a deck whose first operating point still needs the fallback fails. ss_cold then agreed within 0.13% (doc/model.rst, run M1).

Logic bench one count off with gear steps
-----------------------------------------

- Seen: with the header's gear integration and 20 ns steps, the model in the logic bench's case decks ran 0.2% slow, a whole count at 512, against the same model at 1 ns steps.
- Cause: gear's numerical damping and phase error at 100 points a period.
- Fix: the case decks run trapezoidal steps of 10 ns, and the counts seen in the cases then match the model's own frequency-code relation within 0.005 counts. The transistor benches keep gear. The model bench's reruns of the macro at 5 ns moved its frequency by +0.10% at tt and +0.14% at ff_hot (doc/model.rst), small against the 1% of the frequency rows.

Top rail limit at a whole step
------------------------------

- Seen: trim_ctrl raised fail at either rail only beyond 2 counts from 512. The model's frequency against code gives a step of about 4 counts at code 0 and about 2 counts at code 127, so at code 127 a part a whole step out of range was reported as done.
- Cause: one limit for both rails, set for code 0.
- Fix: 2 counts at code 0 and 1 count at code 127, half a step at each. The logic tests gained a part 1.2 steps beyond code 127 (tests/test_trim_ctrl.py), which the old limit reported as done, and the logic bench a part 2.5 counts short at code 127 (top_rail_short), which now ends in fail.

Logic bench parts placed with bit weights alone
-----------------------------------------------

- Seen: once the model carried the trim array's pair terms, a part placed with the bit weights alone could land up to 3.7 codes from its aim, outside the seven codes that the bench runs to find the right code.
- Cause: the array is not additive (doc/model.rst, Parameters), and the logic bench counted units with the bit weights only.
- Fix: the bench counts units with the pair terms and interpolates between whole codes.

Third revision of the start
---------------------------

The entries below were met while the start was rebuilt without a timer deciding it. Unless a bench is named, the figures come from short ngspice decks of the whole macro at code 64 with the drawn cells back-annotated, run outside the project, and those decks are not kept.

Start decided by its timeout
----------------------------

- Seen: the supply-ramp case overshot 25.2% at ff_hot (run G), and tt at 1.08 V and 105 C overshot 24.2%. The 110 us start timeout (55 us at ff_hot) ended the start before the envelope had grown, and the integrator wound up from a small envelope.
- Cause: the timeout's current follows the bias, and where the losses are high the preset and boost gave almost no growth, so the timeout rather than the release comparator ended the start.
- Fix: the timeout became a watchdog at 5 nA, which ends a start about 540 us after ready at tt, 300 us at ff and 105 C and 1.3 ms at ss and -40 C, three times the slowest normal release or more. The startup bench prints, for each case, whether the comparator ended the start (startup_watchdog row).

Start conductance over the operating box
----------------------------------------

- Seen: with the start latch held, the net negative conductance on n2 (x, benches/start_x.sp) ran from -1.2% of Gm1 at ff, 1.08 V and 105 C to 11.8% at ss, 1.32 V and -40 C with the 625 nA boost. Below about 4% the model's start ends on the watchdog or winds up (doc/model.rst, run W1).
- Cause: the losses on n1 and n2 rise steeply where the PMOS loads lose headroom (1.08 V and 105 C) and fall at 1.32 V and -40 C, so a fixed preset and boost give an x that moves by about 13 points of Gm1 over the box.
- Attempt 1: the 625 nA boost of the second revision. x was 7.2 to 8.3% at the three corners and -1.2 to 11.8% over the box (start_x at tt, ss_cold and ff_hot with `--at vdd=1.08,1.32 --at temp=-40,105`).
- Attempt 2: a 1.5 uA boost, which moves the whole range to 5.9 to 20.4%, above the low end of the model's window (4%, run W1, whose sweep stops at 15%). At the three corners the startup bench then overshot 22.7% (tt, enable) and 21.5% (ss_cold, ramp), because at 60% growth a cycle the detector lags the envelope and the start is released at 104 to 114% of the final amplitude. Taken back.
- Attempt 3: an 875 nA boost, x 9.5 to 10.7% at the three corners. Every case passes at the three corners, with at most 12.2% overshoot and 40 cycles, each released by the comparator. Over the box x runs from 1.0% (ff, 1.08 V, 105 C) and 2.7% (tt, 1.08 V, 105 C) to 14.5% (run X4, doc/crossings.rst), so those two points stay below the window.
- Fix: none yet for the box. The spread is the losses' own; it needs the losses flattened (the loads kept in saturation at 1.08 V and 105 C, which is also the open headroom row) or a boost that tracks them through a replica of the output stage. The 875 nA boost stays, and the box points are on the open list (startup-box).

Fast attack against a wound-up integrator
-----------------------------------------

- Seen: with the start latch released by a simulation artefact at the ready edge (below), the integrator wound up for 20 us before the amp bench's kick, the envelope reached 365 mV, and the fast attack switched on and off 13 times over 80 us while the integrator came back (amp bench at tt, reltol 1e-3).
- Cause: the attack's damping (15% of Gm1) is bounded on purpose, below the 55% of Gm1 that the steering can reach, so it cannot hold a wound-up integrator. It turns the envelope within a cycle and lets go once pk has drooped below att.
- Fix: none needed in the design. The release comes only from the comparator, and the watchdog ends no start at the three corners, so no normal start winds up. The envelope came back within 100 us, and the attack never stopped the oscillation. The benches run at a tolerance that does not release the latch at the ready edge.

Start latch released at the ready edge at reltol 1e-3
-----------------------------------------------------

- Seen: at reltol 1e-3 the start latch fell at the rising edge of rdy in the amp deck at tt and ff_hot, with release low and the comparator's output high. At 5e-4, 3e-4 and 1e-4 the same deck released only when pk reached rel.
- Cause: the solver took a step across the fast edge of hold large enough to land the cross-coupled NOR latch in its other state. A capacitor of about 24 fF on q and qb did not change it.
- First fix: amp, thd, current and drift ran at reltol 5e-4, the loop at 2e-4 and the startup bench at 1e-4.
- Seen again: with amp at 5e-4, q fell at the ready edge in ss_cold sample 1 and tt sample 4 (runs B2 and B3). The boost never acted, the kick decayed, and the integrator wound up from the unpreset level. The amp and thd decks that stopped on a time step too small 8.8 to 10.9 us after the enable (runs B1 and B2, at the ready edge at tt and ff_hot) ran through in short decks once q and qb carried 75 fF, so those stops came from the same step.
- Attempt 1: 75 fF on q and qb (run B3). ss_cold sample 1 held, but tt sample 4 still flipped in one 5.5 ns step, q from 1.2 to 0.04 V and qb from 0 to 1.15 V, with release, coutb and late unchanged.
- Attempt 2: the four cross-coupled devices at 0.3u/4u (about 8 uA NMOS and 2.5 uA PMOS at tt, against 165 uA in the set and release devices), so that neither node can swing within a step. Short decks of the flipped samples held q high, with and without the 75 fF, and run B4 ran the 24 amp samples and the twelve startup decks at 2e-4 through on the weak devices alone.
- Attempt 3: the weak devices with the 75 fF, in CI. At 2e-4 run S stopped one amp sample and the cold case at tt and ff_hot on a time step too small, and at 1e-4 run S2 stopped six of the 24 amp samples, three of them at the ready edge. Short decks of tt sample 4 of run S2 ran through with the weak devices alone, with the full-strength pair alone and with the full-strength pair and the 75 fF, and stopped only with the weak devices and the 75 fF together. The weak devices alone, rerun on run S2's six stopped samples, stopped one of them (tt sample 2, 32 us after the enable).
- Taken back: the latch is the full-strength pair of run R again, whose decks at 1e-4 ran through in run R and run again unchanged in CI. The flip was not seen at 1e-4 and 2e-4. It is a step of the solver across a bistable pair rather than a fault of the circuit (the set and release paths are as designed), and it stays open (design review, U1).

Fast attack threshold against the envelope
------------------------------------------

- Seen: at 10% overshoot of the envelope, pk stood only 4 to 6 mV above rep (tt, enable case).
- Cause: pk follows the peak through the coupling divider and the followers' burst conduction, and rises about half as fast as the envelope's peak.
- Fix: none. The threshold stays at about 10 mV above rep (att, 8 to 10 mV over the corners), clear of pk's settled ripple and offsets, so the attack acts near 20% overshoot and bounds wind-up; the preset, the boost and the release comparator keep a normal start under 13%.

Settled run stopped on a time step too small
--------------------------------------------

- Seen: with the fast attack in the macro, the startup bench's cold case stopped with a time step too small at node vcm 134 us after its enable edge at tt, in the settled state, and the amp bench's eighth mismatch sample at tt did the same at 115 us (run P).
- Cause: the attack comparator's load diode sat on the pk side. While the amplitude is settled pk stands about 10 mV under att, so that side of the pair carries almost none of the tail, and the diode's gate was held only by subthreshold current. The same deck without the attack ran to the end.
- Attempt 1: itl4=100 in the amp sample, which stopped at the same time point.
- Fix: the diode moved to the att side, which carries the tail while the amplitude is settled, with an inverter after the second stage. Both runs then ran to the end. The cold case at ff_hot still stopped on a time step too small at vcm 26 us after its edge (a short run of the startup bench); with rshunt=1e12 in the configuration's options, 1 TOhm from every node to ground and at most 1.3 pA, it ran through, 28.0 cycles and 1.4% overshoot, and so did the cold case at tt (26.6 cycles and 8.9% without rshunt, 27.4 and 9.4% with it and the old comparator).
- Seen again: at reltol 5e-4, and at 2e-4 with a 100 ns step limit, amp samples stopped the same way in the settled state, 65 to 120 us after the enable (tt sample 3 and ff_hot sample 7 in runs B1 to B3), and the loop stopped 345 us in at ff_hot with KLU and trtol 7 ("cause unrecorded", run B3). In ff_hot sample 7 the attack comparator's output was moving at the stop, although the attack did not switch. A 2 pF capacitor on vcm (run B2) did not prevent these stops, and the loop deck ran past the same point without KLU.
- Seen again in CI run S, with amp and startup at 2e-4 on the weak start latch: amp tt sample 7 stopped 26.6 us after the enable, while the envelope was still growing and nothing switched, and the cold case stopped in its settled state at tt and ff_hot, 145 and 85 us after its enable edge.
- Cause, as far as it was traced: with ngspice's debug output on and noopiter, five stopped decks of runs B1 to B3 (at the ready edge and in the settled state) stopped again at the same time points, and each printed one Newton iterate in which every r3_cmc resistor's terminal voltages exceeded the model's vmax, and then NaN at every node. ngspice does not recover from the NaN at any smaller step, so the step shrinks to 1e-19 s and the node it names (vcm) is only the first one it checks. Which device's iterate diverges first is not known. Run S's amp sample ran through with noopiter, which moved its operating point slightly.
- Seen again in CI run S3, with the loop at trtol 7 and reltol 1e-4 on the start latch of run R: the loop at tt stopped 53 us in, with the cause unrecorded, while a loop run of the same settings at tt on the working tree had run through to code 58 (+0.136%), and the five loop runs of CI runs S and S2, on the weak start latch, had too.
- Not mended: amp and the startup bench went back to reltol 1e-4, the loop to 2e-4 with XSPICE's trtol of 1, drift stays at 3e-4, and KLU is not used. thd and current keep 5e-4, at which their runs R, B3, B4 and S ran through. Every deck of CI then ran as in run R, except thd, which stops at 150 us instead of 170 us on the same time points.
