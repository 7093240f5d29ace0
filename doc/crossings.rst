Crossings
=========

The specification's ranges are crossed once outside CI by `make crossings`, which runs each block's shortest bench through `signoff sim` with crossings/maaratone_crossings.toml. That configuration holds the blocks and benches of signoff/maaratone.toml (ota, ota_agc and trim_array drawn and back-annotated) at four corners of its own:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - rppd and cap_cmim
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 105 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 105 C
     - wcs

Slow and cold at 1.08 V is the locked corner ss_cold, so it is not repeated here.

Runs
----

- Run X0: `make crossings` on commit 396d0f5. It found two failures of the macro, both mended before run X1 (doc/failures.rst, "No start at ff, 1.08 V and 105 C" and "Start never ended at ss, 1.32 V and -40 C").
- Run X1: `make crossings` on commit 2926b7e. Every bench ran except amp at ff_hot_wcs, whose oscillation at code 64 (405 kHz there) gave 19 full periods in the 50 us window where the measurement wanted 20. The window was cut to 16 periods and amp was rerun at ff_hot_wcs alone (run X2, `signoff sim crossings/maaratone_crossings.toml amp --corner ff_hot_wcs` on the same commit with the new window).
- Run X3: `make crossings` on the tree of run G (doc/design_review.rst), with the supply detector, the power-down switches and the detector's new replica. amp at ss_cold_high and ss_cold_bcs ran out of signoff's time-out while run G shared the cores, and was rerun alone at those two corners with `signoff sim crossings/maaratone_crossings.toml amp --corner CORNER` on the same tree.

Results
-------

Figures of run X3. amp is the macro at code 64 with the three drawn cells back-annotated.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_cold_high
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
     - Verdict
   * - amp.amp_mv (225 to 275)
     - 252.5
     - 233.9
     - 255.0
     - 243.3
     - met
   * - amp.cm_n1_mv (within 10 mV)
     - -11.2
     - -0.6
     - -13.3
     - 1.8
     - missed at ss_cold_high and ss_cold_bcs
   * - amp.cm_n2_mv (within 10 mV)
     - 3.3
     - 5.4
     - -1.2
     - 11.6
     - missed at ff_hot_wcs
   * - cell_ota.gm_us (23.1 to 29.4)
     - 26.65
     - 25.76
     - 30.27
     - 22.77
     - outside the cell's own limits at ss_cold_bcs and ff_hot_wcs, as expected where rppd and the bias move against each other
   * - cell_ota_agc.gm_us (8.8 to 11.3)
     - 9.96
     - 10.36
     - 11.65
     - 8.83
     - the same at ss_cold_bcs
   * - cell_trim_array.step_ff (21 to 70)
     - 65.7
     - 56.5
     - 56.4
     - 65.8
     - met
   * - r1_detector.amp_error_pct (within 4.4%)
     - -1.3 to 0.1
     - 0.1 to 1.2
     - -0.2 to 1.2
     - -0.8 to 0.2
     - met
   * - r3_reach.reach_margin_pct (above 0)
     - 54.8
     - 27.3
     - 49.9
     - 34.9
     - met
   * - r3_reach.gloss_pct (8% aimed at)
     - 16.6
     - 45.5
     - 22.7
     - 36.7
     - missed at every crossing
   * - r5_headroom.headroom_mv (above 0)
     - 81.7 at worst
     - -65.9 at worst
     - 23.7 at worst
     - -69.9 at worst
     - missed at both hot crossings (gm1 and gm2 loads, inputs and tails, gm4 inputs)
   * - bias.start_us (10 us)
     - 1.41
     - 1.42
     - 2.07
     - 1.24
     - met
   * - cmfb.phase_margin_deg (45 deg)
     - 69.9
     - 58.3
     - 63.8
     - 64.6
     - met

The amplitude holds at every crossing, and the detector's temperature residual, missed at the cold crossings in run X1, is met. The misses are the review figures of the common mode, the losses and the headroom at 1.08 V and 105 C. They stand in signoff/pending where the same figure misses at a locked corner, and here otherwise.

The start-up at the crossings is not a bench of `make crossings`. Short decks of the enable case (doc/failures.rst) gave 86 cycles and 27% overshoot at ff, 1.08 V and 105 C, where the start timeout ends the start, and 25 cycles and 21% at ss, 1.32 V and -40 C.

Start conductance and start cases over the box
----------------------------------------------

`make crossings` also runs the start conductance x (benches/start_x.sp) at tt, ss and ff with their passives (corners tt_box, ss_box and ff_box) at 1.08 and 1.32 V and -40 and 105 C, and the enable and ramp start cases where x is lowest (tt and ff at 1.08 V and 105 C) and highest (ss at 1.32 V and -40 C). x must lie inside the model's start window, 4% up to 15% of Gm1 (start_window row, doc/model.rst, run W1).

Run X4: `signoff sim crossings/maaratone_crossings.toml start_x --corner tt_box,ss_box,ff_box --at vdd=1.08,1.32 --at temp=-40,105` on the working tree of the 875 nA boost.

.. list-table::
   :header-rows: 1

   * - x (% of Gm1)
     - 1.08 V, -40 C
     - 1.08 V, 105 C
     - 1.32 V, -40 C
     - 1.32 V, 105 C
   * - tt
     - 9.4
     - 2.7
     - 14.1
     - 10.3
   * - ss, wcs passives
     - 10.2
     - 4.1
     - 14.5
     - 10.9
   * - ff, bcs passives
     - 8.4
     - 1.0
     - 13.6
     - 9.6

x lies inside the window at ten of the twelve points and below it at 1.08 V and 105 C at tt (2.7%) and ff (1.0%). There the PMOS loads of the ota and ota_agc cells leave saturation and the losses rise by about 8 points of Gm1 (doc/failures.rst, start conductance over the box). Both stand in signoff/pending (startup-box).

Run X4 also ran the enable and ramp start cases at those points, at code 64 as in the startup bench (`signoff sim crossings/maaratone_crossings.toml startup_box --corner tt_box,ff_box --at vdd=1.08 --at temp=105`, and at ss_box with `--at vdd=1.32 --at temp=-40`), on commit 565b939's circuit. Each point misses:

.. list-table::
   :header-rows: 1

   * - Point
     - x
     - Settling, enable and ramp (cycles)
     - Overshoot
     - Ended by
   * - tt, 1.08 V, 105 C
     - 2.7%
     - not settled within the 160 us window (1000)
     - 37.7, 39.0%
     - the comparator, at 132 to 134% of the window's final amplitude
   * - ff, 1.08 V, 105 C
     - 1.0%
     - 7.3, 12.4, around an envelope that never grew
     - 0.6, 2.4%
     - nothing within the window (watchdog_starts 1)
   * - ss, 1.32 V, -40 C
     - 14.5%
     - 17.6, 21.8
     - 22.6, 23.6%
     - the comparator, at 114% of the final amplitude

At 1.08 V and 105 C the start grows too slowly, or not at all, for the window. At 1.32 V and -40 C it grows 58% a cycle and the detector's lag releases it late, as in the model's window and attempt 2 of doc/failures.rst (start conductance over the box). There the start overshoots at every process, 22.6 to 23.6% at ss and code 64, and more at the lower codes that a slow part trims to. The three points stand in signoff/pending (startup-box).

