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

Start latch on a supply ramp with en high (open)
------------------------------------------------

- Seen: on a 100 us supply ramp with en tied high, q was never set, so there was no preset and no boost. The kick died, growth started near 240 us and the envelope overshot by 155% at tt and 196% at ff_hot (startup bench, ramp case, run directly at each corner during the bench's development).
- Cause: with en high through the ramp, nothing sets the latch. Its two capacitors only bias a fast power-up, and on a slow ramp the latch settles at random.
- Attempt: nob, high until the bias carries current, was added as a third set input of the latch. In a short deck of the ramp case q was then set, but it was released again at 42.7 us at tt, with vdd near 0.5 V, because the release comparator's second stage reads low at that supply. At ff_hot q was never set. The amplitude still did not settle at tt (263 against 247 mV at 341 us) and overshot by 182% at ff_hot, so the change was taken back.
- Fix: none yet. A set that holds until vdd is above about 0.95 V and the bias is up (a supply detector against the bias cell) is the next step. The startup rows stay on the open list for this case.
