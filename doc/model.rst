Behavioural model
=================

The Verilog-A model in model/maaratone_osc.va stands in for the analog macro where a record is too long for the transistors: the frequency at every trim code and the start-up envelope over supply and temperature. It implements the characteristic equation of the core and the AGC envelope in continuous time, and OpenVAF compiles it. benches/model.py extracts every parameter at a corner from block simulations of the cells as signed off, then runs the model and the transistor macro at code 64 side by side. The locked row model_agreement holds the model's settled frequency within 2% of the macro's at tt, ss_cold and ff_hot.

Model
-----

The ports stay as the first cut had them, because the logic bench drives the model through them.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - en
     - in
     - enable, high above 0.5 V. Low clamps both integrators and holds the detector and the start latch
   * - kick
     - in
     - a step here steps v2 by the same voltage, for the start
   * - b0 to b6
     - in
     - the trim code, each bit at 0 or v_logic (1.2 V), b0 the least significant
   * - v1, v2
     - out
     - differential voltages of n1 and n2
   * - pk
     - out
     - the held peak, referred to its level with no signal
   * - vctl
     - out
     - the integrator's output, referred to the steering centre
   * - q
     - out
     - the start latch, high until the release

The core follows the characteristic equation of the architecture, with C and Gm per side as the core sees them:

- C1 dv1/dt = gm1 v2 (1 + ota_k3 v2^2 + ota_k5 v2^4) - gloss1 v1
- C2 dv2/dt = -gm2 v1 (1 + ota_k3 v1^2 + ota_k5 v1^4) - gloss2 v2 - i_gm3 + i_gm4
- C1 and C2 are c1_fixed and c2_fixed plus c_unit times the units of the code: a weight per bit and a term per pair of bits that are on together.

gm3 is one ota_agc cell and gm4 two, sharing i_steer as the steering sets it. Each cell's Gm goes as its tail current to gm_exponent, and it compresses as a tanh whose scale grows with the current. The scale is v_compress wired as gm3 and v_compress4 wired as gm4. The steering share is a tanh of vctl with scale v_steer, shifted by v_boost while q is high. The detector's two followers are exponential in their gate drive (k_couple and n_ut), against two units of discharge (i_unit on c_hold), so pk carries the real ripple and the droop pole. The integrator drives i_int tanh((rep + v_offset - pk) / v_int) less g_int vctl into the zero resistor and the two capacitors of the loop filter. After the release its mirrored half follows with t_mirror, because the input pair's tail is off while q is high and the load mirror starts from zero current. The preset holds vctl and vz at v_preset until the release.

q falls the first time pk reaches rel. A watchdog ends a start that never gets there, t_watchdog after ready. While pk stands more than v_attack (10 mV) above rep, a conductance of up to g_attack is switched smoothly onto n2 (the fast attack). It acts on n2 alone and puts no charge on the integrator, because pk droops only about 4 mV/us and a pulse on the integrator would swing the steering fully to gm3.

The parameters' defaults in the source are the tt extraction of run M1 below. `make model-deck` runs the model at those defaults at codes 0, 32, 64 and 127 and compares each with the lossless frequency of the same parameters, sqrt(gm1 gm2 / (C1 C2)) / 2 pi. The losses and the compression of gm1 and gm2 keep the model 0.39 to 0.42% below it.

Parameters
----------

Every block simulation runs at the corner that signoff gives the bench, with the header and the cells that signoff passes (ota, ota_agc and trim_array extracted, the others as drawn in spice/). Each loads the block with its next stage or with the loads it has in the macro.

.. list-table::
   :header-rows: 1
   :widths: 22 36 42

   * - Parameters
     - Block simulation
     - Figure taken
   * - gm1, gm2, gloss1, gloss2, c1_fixed, c2_fixed
     - AC of the assembled core at code 64 at its operating point, with the bias cell, the detector, the integrator, the 0.5 pF loads and the wire loads of maaratone.sp. vctl is held at two steering shares (0.2 and 0.5), and AC current goes into n1 and into n2 in turn
     - the two-port Y = Z^-1 of n1 and n2, differential, at the frequency where a real conductance on n2 alone zeroes det Y, interpolated to the share where the damping is zero
   * - (slicer)
     - the slicer alone driven at n1's amplitude and the core's frequency, 4 periods at 400 points a period
     - fundamental of the input current, added to Y11
   * - ota_k3, ota_k5
     - DC sweep of one ota, outputs held at vcm, bias from the bias cell
     - describing-function ratios at 100 to 300 mV, least squares
   * - c_unit, w0 to w6, w01 to w56
     - AC of 37 trim arrays, 1 V differential at 500 kHz: code 0, every bit and pair of bits, 127 and 127 less each bit
     - c_unit from codes 0 and 127, the weights by least squares
   * - gm_agc, gm_exponent, v_compress, v_compress4
     - DC sweeps of ota_agc at six tail currents from 0.5 to 3.5 uA, each cell once wired as gm3 and once as gm4
     - Gm and output conductance from the two wirings, a power law of Gm, and tanh fits of the compression of the transconductance alone
   * - k_couple, n_ut
     - transient of four detectors at 150 to 300 mV, ready from the start, pk averaged from 40 to 60 us
     - fit of pk - pk(0) = n_ut ln I0(k_couple A / 2 n_ut)
   * - i_unit, c_hold, rep_fraction, rel_step
     - operating point and AC of the detector at rest, the integrator as its load
     - conductance and capacitance of pk, and rep and rel against pk at rest
   * - t_ready
     - transient of the bias cell and the detector from the enable edge
     - en to rdy at half the supply
   * - i_steer, v_steer, v_boost
     - DC sweep of vctl on the integrator, released and with the start latch set, the steering into three ota_agc cells
     - tanh fits of the share, the shift of their centres
   * - i_int, v_int, v_offset, g_int, r_zero, c_int, c_ripple
     - DC sweep of pk against rep with vctl held at the centre, and AC of vctl there
     - tanh fit of the output current, fit of the loop filter's admittance
   * - v_preset, t_mirror
     - operating point of an integrator with the start latch set and vctl free, and a transient of one released with pk 2 mV above rel
     - vset less the centre, and the charge the output lacks after the release over the mirrored current

We took C and Gm from the assembled core rather than from separate cell benches because the loads of n2 move with the steering. The gm4 cells couple n2p to n2n through their Cgd, so C2 moves by 0.1 pF (1.1%) between all of ibagc in gm3 and all of it in gm4 at tt, which no single cell bench shows. The slicer is the exception. In an operating point its latch sits at the metastable point, where its input capacitance is negative (C1 came out 9 fF lower with it than without it at tt), while the running slicer adds 21 fF per side.

The detector's ready timer (25 nA) and the integrator's watchdog (5 nA) each charge a capacitor, and the operating-point benches hold them at the supply, the level they reach once charged. Without that the core's operating point at ss_cold converged only through ngspice's transient fallback, which left rdy low. The coupling switches then put the detector's 2 pF coupling caps on n2, C2 read 1.9 pF high and the model ran 9.2% slow. A bench whose first operating point still needs the fallback now fails. A point of a DC sweep may still need it, because every state of those blocks is then set by their inputs, and the fits judge the sweeps.

Two parameters are estimates, and the bench extracts neither:

- t_watchdog, 250 us after ready, is about three times the slowest release by the comparator in run E1 (82 us after the enable edge at 1.08 V and 27 C). It acts only when pk never reaches rel, and it replaced the start timeout of 110 us after ready.
- g_attack defaults to 0.15 gm1 for a circuit that is not drawn yet. The bench writes g_attack = 0 into its model card, because the macro has no fast attack, so the model that is compared with the macro has none either.

The trim array is not additive. A bit's units change with the state of the other bits (the mechanism is not traced): bit 0 adds 1.18 units with every other bit off and 0.69 with every other bit on (tt). Weights per bit alone missed the 128 codes by 56 fF rms and 156 fF at worst. With the pair terms the miss is 2.6 fF rms and 9 fF at worst (a least-squares fit to all 128 codes at tt, outside the bench).

Bench
-----

The signoff configuration runs the bench as a command bench (`command = "python3 benches/model.py"`) with the seven cells. It compiles model/maaratone_osc.va into its run folder with openvaf, so a patched tree is what runs. The macro runs beside the block simulations, so at most two simulations run at once. The macro deck has the stimulus of benches/amp.sp (enable at 1 us, 1 uA for 10 ns at 13 us, code 64) over 150 us. The model runs the same enable and a kick of the same charge over 300 us. Settled frequency and amplitude come from the last 16 periods of each record, and the start-up from settle_and_overshoot of the measure package over the same 16 periods. The bench exits non-zero on any failed simulation, missing output, unparsed value or failed fit. It prints the figures below, then every extracted parameter.

Run M1: `signoff sim signoff/maaratone.toml model --corner CORNER -j 2 --out build/signoff/m7_CORNER` for tt, ss_cold and ff_hot in turn, on the working tree of this document. The bench took 1.8, 1.5 and 2.4 minutes, the macro being the longest part (the block decks take 40 to 56 s of it). cpu_s counts the CPU time of every ngspice and openvaf run of the bench, with the machine shared.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - freq_error_pct (within 2%)
     - 0.153
     - 0.128
     - 0.490
   * - model_khz
     - 490.01
     - 418.35
     - 577.06
   * - circuit_khz
     - 489.26
     - 417.81
     - 574.24
   * - model_amp_mv
     - 252.6
     - 251.0
     - 243.6
   * - circuit_amp_mv
     - 254.0
     - 249.2
     - 247.0
   * - model_startup_cycles
     - 44.3
     - 45.3
     - 52.1
   * - circuit_startup_cycles
     - 32.0
     - 45.3
     - 29.9
   * - model_overshoot_pct
     - 9.7
     - 5.4
     - 9.6
   * - circuit_overshoot_pct
     - 11.5
     - 0.9
     - 2.3
   * - model_vctl_mv
     - -30.7
     - -20.6
     - -23.7
   * - circuit_vctl_mv
     - -35.5
     - -22.6
     - -27.3
   * - cpu_s (ngspice and openvaf)
     - 149
     - 141
     - 180
   * - linear_khz (core AC alone)
     - 491.13
     - 419.84
     - 575.07
   * - balance_share
     - 0.299
     - 0.298
     - 0.345
   * - gloss2_us
     - 4.36
     - 3.92
     - 5.27

The frequency row holds with more than 1.5% to spare at every corner. The macro's own time step accounts for part of the gap. Reruns of the macro deck with a 5 ns step in place of 20 ns, made while the bench was built and not kept, settled at 489.74 kHz at tt (0.10% above the 20 ns run) and 575.05 kHz at ff_hot (0.14% above). Against those the model is 0.05% high at tt and 0.35% high at ff_hot. The rest at ff_hot is not explained. A driven transient of the whole core at the macro's amplitudes gave 577.1 kHz there, as the model does, so the block figures agree with each other and the difference lies in the running macro.

The amplitude agrees within 1.4% at every corner, because pk settles at rep in both and the detector's reading fits its four amplitudes to 2 uV rms or better. The start-up agrees only at ss_cold. At tt and ff_hot the model's AGC loop rings longer than the macro's after the release, and the settling counts 12 and 22 cycles more. What was seen of the cause:

- The model settles with vctl 4.8, 2.0 and 3.6 mV nearer gm4 than the macro does at tt, ss_cold and ff_hot (model_vctl_mv and circuit_vctl_mv). It needs more negative conductance to hold 250 mV than the core does.
- Part of that is the tanh form of the gm4 compression, which overstates it at 1 to 2 uA per cell (0.987 against 0.993 at 1 uA and 250 mV, tt). A driven transient of the core at tt, at the steering share 0.37, gave 0.19 uS more conductance on n2 at 254 mV than its AC, where the model gives 0.26 uS. The difference of 0.07 uS is worth about 1.3 mV of vctl, so most of the 4.8 mV is not explained.
- At ff_hot the macro's vctl hardly moves after the release, so the core's own compression does most of the limiting there. With less of it the model's integrator must do the limiting, and the loop rings.

Runs Z1 to Z3 then traced the ringing at tt. They are scratch decks outside the project, not kept: the model deck of run R's model bench, and the macro with the amp bench's stimulus and cells.

- Run Z2 held vctl by a switch at its value at 150 us and kicked n2 at 150.25 us, in the macro (the amplitude fell by 18 mV) and in the model (4 mV). With vctl held, the envelope returns to its own level with a time constant of about 20 us in the macro and 28 us in the model. That return is the core's own amplitude limiting, which acts in the AGC loop as a proportional path beside the integrator, and it is 1.4 times stronger in the macro. With the loop closed, the same kicks ring with a period of 36 us in the macro and 39 to 42 us in the model, and each excursion is 0.45 of the one before in the macro against 0.65 in the model.
- Run Z1 ran the model with each envelope parameter at 0.7 and 1.3 times its value. The ringing follows the core's compression (v_compress4, gm_exponent, gm_agc), the losses and the integrator's filter (c_int, r_zero, i_int, v_int) strongly, and gm1's and gm2's compression (ota_k3, ota_k5) and i_steer not at all.
- Run Z3 drove the detector block and the model's detector equations with a step of the amplitude from 250 to 200 mV and back. pk fell by 17.5 mV in both, and in both 69% of the step was left 4 us after it and 40% after 8 us, so the detector is not the cause.

So the model rings longer because its core limits the amplitude less than the macro's does, and its integrator takes more of the limiting. Which part of the core carries the extra limiting (the ota_agc cells beyond their tanh, the output stages of gm1 and gm2, or the detector's load on n2) is not traced, and the model is not mended.

The fast attack and the watchdog left the bench's figures unchanged. Runs M2 and M3 are `signoff sim signoff/maaratone.toml model --corner tt -j 2` on commit 7dabf41, before both were added, and on commit 6d01863, with both added and g_attack = 0 in the bench's card. Every printed figure other than cpu_s is equal in the two runs (57 figures), and those in the table above agree with run M1's at tt to the digits shown.

Records
-------

The records run outside CI, with headers built from the kit as signoff writes them (benches/model.py, `kit_header`) and the cells from build/annotated and spice/. They write small CSV files into doc/model/ for a plot script.

Frequency against code (`make model-codes`)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block simulations run at tt, ss_cold and ff_hot, then one deck holds 128 model cores, one per code, and ngspice measures each core's frequency over 20 periods from 260 us. As a check on the pair terms, the same corner's 128 arrays also run alone. The array column scales the model's frequency at code 64 by the capacitance that the array itself adds at each code.

Run C1: `make model-codes` on the working tree of this document, 4.3 minutes with two simulations at a time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - code 0 (kHz)
     - 727.3
     - 624.1
     - 851.1
   * - code 64 (kHz)
     - 490.0
     - 418.3
     - 577.1
   * - code 127 (kHz)
     - 379.7
     - 322.8
     - 449.5
   * - code nearest 500 kHz
     - 60
     - 31
     - 96
   * - largest step, from code
     - 1.46%, 15
     - 1.42%, 15
     - 1.51%, 15
   * - smallest step, from code
     - 0.076%, 47
     - 0.110%, 47
     - 0.039%, 47
   * - monotonic
     - yes
     - yes
     - yes
   * - largest step of the array alone, from code
     - 1.40%, 15
     - 1.37%, 15
     - 1.43%, 15
   * - model against the array alone, worst code
     - 0.15%
     - 0.13%
     - 0.17%

Every corner is monotonic and 500 kHz lies inside the range. Two figures miss the architecture's budgets:

- The steps are far from even. The largest, from code 15 to 16, is 1.46% at tt, twice the 0.68% budgeted for one step, and the smallest, from 47 to 48, is 0.08%. Steps above 1% sit after codes 3, 7, 15, 31, 71 and 79 at every corner. The array alone shows the same steps, so they are the array's, from the interaction of its bits, and not the model's. At ss_cold the code nearest 500 kHz is 31, right at a step of 1.18%, which leaves up to 0.59% of quantisation error after the neighbour step of the search, where the frequency budget holds 0.34%.
- Code 127 reaches 379.7 kHz at tt, not the 350 kHz or less that the architecture asks of the range. Code 0 gives 727 kHz, above the 650 kHz asked.

Files: doc/model/codes.csv (code, then model and array frequency per corner in kHz), doc/model/codes_summary.csv (ends, code nearest 500 kHz, worst and smallest step, monotonicity, for the model and for the array alone), doc/model/codes_params.csv (every extracted parameter per corner).

Start-up envelope (`make model-envelope`)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block simulations run at tt process at each of 1.08, 1.2 and 1.32 V and -40, 27 and 105 C, one run folder each under build/model/envelope, and the model runs the bench's stimulus at code 64 with that point's parameters.

Run E2: `make model-envelope` on commit 6fe85c7, the third revision's start (the watchdog in place of the timeout, the 875 nA boost and the fast attack), 4.3 minutes with two simulations at a time. Frequency and amplitude are taken over the last 16 periods of 300 us. Settling and overshoot count from the enable edge with the 5% band of the startup bench, and the release is the fall of q, which the comparator caused at every point.

.. list-table::
   :header-rows: 1

   * - Supply
     - Temperature
     - Frequency (kHz)
     - Amplitude (mV)
     - Settling (cycles)
     - Overshoot
     - Release (us)
   * - 1.08 V
     - -40 C
     - 498.05
     - 252.0
     - 29.9
     - 3.0%
     - 47.3
   * - 1.08 V
     - 27 C
     - 487.71
     - 251.5
     - 63.1
     - 12.6%
     - 56.5
   * - 1.08 V
     - 105 C
     - 476.32
     - 246.8
     - 79.4
     - 28.6%
     - 93.0
   * - 1.2 V
     - -40 C
     - 500.26
     - 252.3
     - 34.8
     - 11.9%
     - 38.1
   * - 1.2 V
     - 27 C
     - 490.00
     - 252.6
     - 37.0
     - 6.7%
     - 42.1
   * - 1.2 V
     - 105 C
     - 479.23
     - 246.1
     - 53.4
     - 14.2%
     - 51.0
   * - 1.32 V
     - -40 C
     - 501.88
     - 252.4
     - 31.8
     - 21.4%
     - 34.5
   * - 1.32 V
     - 27 C
     - 491.55
     - 252.9
     - 30.1
     - 17.7%
     - 37.6
   * - 1.32 V
     - 105 C
     - 481.19
     - 246.8
     - 28.5
     - 4.1%
     - 43.5

The amplitude stays within 246 and 253 mV at every point. The start-up is the model's, and the model rings longer than the macro (section Bench), so its overshoot and settling overstate the macro's. Read that way, the record shows:

- Every point settles, in at most 79.4 cycles (1.08 V and 105 C), and the comparator ends every start. Run E1, with the 110 us timeout, hunted at that point to the end of its record.
- Overshoot passes 20% at 1.08 V and 105 C (28.6%) and at 1.32 V and -40 C (21.4%). The macro's own start cases miss at the same two supply and temperature points in run X4 (tt and ff at 1.08 V and 105 C, ss at 1.32 V and -40 C, doc/crossings.rst). At 1.08 V and 105 C the start is slow (release at 93 us), because the start conductance is below the window there.
- With the code held at 64, the frequency moves from +2.1% at -40 C to -2.2% at 105 C about its 27 C value at 1.2 V, and by 0.3 to 0.4% over the supply.

Run E1 was the same record with the second revision's start, on an earlier tree. It settled at every point but 1.08 V and 105 C (not settled in 300 us, 111% overshoot), and overshot by 15.4 to 23.6% at five other points.

Files: doc/model/envelope.csv (frequency, amplitude, settling, overshoot and release time per point), doc/model/envelope_traces.csv (the amplitude of every period against time per point), doc/model/envelope_params.csv (every extracted parameter per point).

Start window (`make model-window`)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block simulations run at tt, 1.2 V and 27 C, as in the envelope record, and the model runs at code 64 with x swept from 0 to 15% of gm1 in steps of 1%. x is the net conductance on n2 while q holds the preset and boost, less the losses of both nodes, as a share of gm1 (x = (Gm4 - Gm3 - gloss1 - gloss2) / gm1, with the cells' small-signal Gm at the held steering). We set x through v_boost. For each x the bench finds the steering share at which the model's own cell law gives that x and shifts the preset by the v_boost that reaches it. v_boost runs from -2.2 mV at x = 0 to 72.5 mV at 15%, and the extracted 37.95 mV holds x = 8.4%.

Every start case runs without the fast attack (g_attack = 0) and with it (g_attack = 0.15 gm1 = 3.95 uS, v_attack = 10 mV), with the watchdog at its default:

- enable: en rises at 1 us, and a 1 mV step on v2 (the kick) follows 12 us later;
- re-enable: as enable, then en is low from 149 to 249 us, with a second kick at 261 us;
- en falling during growth: as enable, then en is low for 5 us from the first period in which the enable case's envelope reaches 50 mV, with a second kick 12 us after it rises.

Settling and overshoot count from the last enable edge over the 500 us after it, with the 5% band and the final amplitude of the last 20 periods, as in the startup bench. The model cannot express the supply ramp, because it has no supply input and its parameters hold at one supply, so the supply detector and the supply-dependent start-up of the bias and the ready timer are not in it. The enable after 1 ms is the enable case in the model, which has no bias state. The re-enable and the fall of en during growth come out as copies of the enable case, because en low clamps v1 and v2 and resets q, vctl, vz and both timers, and the hold pulls pk, the only state left, back to its rest level. The three cases agree within 0.1 cycles and 0.13 points of overshoot at every x where they settle, so the model shows nothing of what makes the circuit's cases differ.

The figures at the release come from the enable case without the attack:

- Growth a cycle is fitted to the period amplitudes from the kick to 30 mV. It runs 1.6 to 3.3% below e^(pi x), because C2 is 0.78 pF above C1 and x leaves the capacitances out. At x = 0 the envelope shrinks by 1.6% a cycle.
- rel lies 27.85 mV under rep, which a settled envelope reaches at 171 mV (68% of the 251 mV that rep stands for).
- pk lags the settled reading of a growing envelope, by 6.6 mV at x = 3% and 31 mV at 15% at the release. n Ut ln(1 + slope / droop), with the slope of the reading over the last period before the release and the droop 2 i_unit / c_hold = 4.4 mV/us, gives 6.6 and 36.5 mV. It agrees at x = 3% and reads 9 to 42% high from 4% up, more as the growth gets faster. The lag lifts the release from 71% of the final amplitude at x = 3% to 100% at 15%.

Run W1: `make model-window` on commit 6ea3f7b, 1.2 minutes with two simulations at a time. The settling and overshoot columns give the worst of the three cases.

.. list-table::
   :header-rows: 1

   * - x
     - v_boost (mV)
     - Growth a cycle (e^(pi x))
     - Release after the edge (us), ended by
     - Envelope at release
     - Lag at release, model and formula (mV)
     - Settling without attack (cycles)
     - Overshoot without attack
     - Settling with attack (cycles)
     - Overshoot with attack
   * - 0%
     - -2.2
     - 0.984 (1.000)
     - 260.1, watchdog
     -
     -
     - not settled
     - 1227 mV peak, then collapses
     - 202.2
     - 96.1%
   * - 1%
     - 2.5
     - 1.014 (1.032)
     - 260.1, watchdog
     -
     -
     - not settled
     - 797 mV peak, then collapses
     - 186.9
     - 68.6%
   * - 2%
     - 7.1
     - 1.045 (1.065)
     - 260.1, watchdog
     -
     -
     - 176.5
     - 29.9%
     - 147.0
     - 24.6%
   * - 3%
     - 11.8
     - 1.077 (1.099)
     - 159.2, comparator
     - 70.8%
     - 6.5, 6.6
     - 118.0
     - 24.7%
     - 98.0
     - 22.9%
   * - 4%
     - 16.5
     - 1.109 (1.134)
     - 117.2, comparator
     - 75.3%
     - 9.4, 10.2
     - 96.3
     - 20.8%
     - 65.9
     - 19.2%
   * - 5%
     - 21.3
     - 1.143 (1.170)
     - 93.9, comparator
     - 78.8%
     - 12.1, 14.7
     - 83.3
     - 17.6%
     - 54.9
     - 17.6%
   * - 6%
     - 26.1
     - 1.178 (1.207)
     - 79.4, comparator
     - 82.4%
     - 14.9, 17.0
     - 67.8
     - 14.8%
     - 56.5
     - 14.8%
   * - 7%
     - 30.9
     - 1.215 (1.246)
     - 69.3, comparator
     - 85.3%
     - 17.1, 20.7
     - 61.7
     - 12.3%
     - 60.8
     - 12.3%
   * - 8%
     - 35.8
     - 1.252 (1.286)
     - 61.8, comparator
     - 87.1%
     - 21.2, 24.0
     - 57.7
     - 12.0%
     - 57.2
     - 12.0%
   * - 9%
     - 40.7
     - 1.290 (1.327)
     - 56.1, comparator
     - 89.5%
     - 20.3, 26.3
     - 45.5
     - 8.4%
     - 45.5
     - 8.4%
   * - 10%
     - 45.8
     - 1.330 (1.369)
     - 51.7, comparator
     - 92.2%
     - 25.2, 28.9
     - 43.0
     - 7.8%
     - 43.0
     - 7.8%
   * - 11%
     - 50.9
     - 1.371 (1.413)
     - 47.9, comparator
     - 93.4%
     - 23.5, 31.3
     - 30.0
     - 5.5%
     - 30.0
     - 5.5%
   * - 12%
     - 56.1
     - 1.413 (1.458)
     - 44.9, comparator
     - 95.9%
     - 25.6, 34.8
     - 21.9
     - 4.8%
     - 21.9
     - 4.8%
   * - 13%
     - 61.4
     - 1.457 (1.504)
     - 42.4, comparator
     - 93.9%
     - 27.1, 31.7
     - 26.6
     - 5.3%
     - 26.6
     - 5.3%
   * - 14%
     - 66.9
     - 1.502 (1.552)
     - 40.0, comparator
     - 94.1%
     - 25.1, 35.8
     - 34.1
     - 5.5%
     - 34.1
     - 5.5%
   * - 15%
     - 72.5
     - 1.548 (1.602)
     - 38.5, comparator
     - 100.2%
     - 31.0, 36.5
     - 32.0
     - 7.0%
     - 32.0
     - 7.0%

At x = 0 and 1% without the attack, the watchdog hands an envelope of 0.14 and 5.3 mV to the integrator, which drives it to 1.23 and 0.80 V peak. The oscillation then collapses to under 0.01 mV and grows again at the end of the record.

The window is the range of x in which every case settles within 100 cycles with overshoot under 20% (or 10%):

.. list-table::
   :header-rows: 1

   * - Fast attack
     - Under 20%
     - Under 10%
   * - without
     - 5 to 15%
     - 9 to 15%
   * - with
     - 4 to 15%
     - 9 to 15%

The upper end is the end of the sweep, not an edge that was found. What sets the window in the model:

- The lower end is the wind-up after an early release. With slow growth the lag is small, q falls at 71 to 79% of the final amplitude, and the integrator, which starts from the preset next to balance, overshoots by 18 to 25% and rings. At 2% and below the envelope has not reached rel when the watchdog runs out, 260 us after the edge, and the watchdog ends the start.
- Toward the upper end the lag grows with the slope, so the release comes later and nearer the final amplitude, and from 9% up the overshoot stays between 4.8 and 8.4%. At 15% the release reaches 100% of the final amplitude, so a larger x releases above it.
- The fast attack acts up to x = 6%. At larger x pk stays below rep + 10 mV (8.6 mV above rep at most at 7%, 3.4 mV at 15%), and the smooth switch moves settling by under 1 cycle. pk lags the overshoot as it lags the growth, and a 17.6% overshoot at x = 5% lifts pk only 12.5 mV above rep. Where it acts, the attack shortens settling (118 to 98 cycles at 3%, 96 to 66 at 4%, 83 to 55 at 5%, 68 to 57 at 6%) but trims the first overshoot by under 2 points, and it moves the low end of the 20% window from 5 to 4%. At x = 0 and 1% it keeps the oscillation alive, with 96 and 69% overshoot. Note that 0.15 gm1 is far below the 55% of gm1 that x reaches with all of i_steer in gm4, so a wound-up integrator can outrun it.
- The slowest release by the comparator inside the 20% window is 94 us after the edge (x = 5%), and 117 us with the attack (x = 4%). The watchdog runs out 260 us after the edge, 2.8 and 2.2 times those, short of three times.

The model's loop rings longer than the macro's at tt (see Bench): at the extracted x of 8.4% it settles in 44.3 cycles where the macro takes 32.0. Its settling figures near the lower end carry that difference.

Files: doc/model/window.csv (v_boost, growth, release time and what ended it, envelope at release, lag and its formula, settling, overshoot, final amplitude and the highest pk over rep, per x, attack and case), doc/model/window_params.csv (every extracted parameter).

Open items
----------

- The start-up of the model does not match the macro at tt and ff_hot (see Bench). A compression form fitted to the gm4 cell near its operating current is the first step. The rest of the difference in the settled steering is not explained.
- The 0.35% frequency difference at ff_hot that the 5 ns rerun leaves is not explained.
- t_watchdog and g_attack are estimates. The watchdog is short of three times the slowest release by the comparator inside the window found at tt (Start window).
- The model cannot express the supply ramp, and its re-enable and its fall of en during growth repeat the enable case, so the start window rests on the enable case alone. The circuit's other cases need the transistor benches.
- At v_attack = 10 mV the fast attack hardly acts on an overshoot of 12% or less, because pk lags the envelope. Its threshold and size are still open.
- The logic bench reads the model's default core parameters from the Verilog-A source and counts the code with the bit weights only. The defaults are now the tt extraction, and the pair terms (w01 to w56) move the capacitance by up to 3.7 units, which that count leaves out.
