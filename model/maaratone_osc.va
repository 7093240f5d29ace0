// Behavioural model of the OTA-C quadrature core and its AGC envelope, continuous time only.
`include "constants.vams"
`include "disciplines.vams"

module maaratone_osc(en, kick, b0, b1, b2, b3, b4, b5, b6, v1, v2, pk, vctl, q);
    input en, kick, b0, b1, b2, b3, b4, b5, b6;
    output v1, v2, pk, vctl, q;
    electrical en, kick, b0, b1, b2, b3, b4, b5, b6, v1, v2, pk, vctl, q;
    electrical vz, ready, late;

    // CORE
    // The code arrives as seven bits, b0 the least significant, each a voltage from 0 to v_logic,
    // so the trim logic can drive it; a bit counts in proportion to its voltage.
    parameter real v_logic = 1.2 from (0:inf);
    parameter real gm1 = 25e-6 from (0:inf);          // cell_ota, Gm at tt
    parameter real gm2 = 25e-6 from (0:inf);          // cell_ota, Gm at tt
    parameter real gloss1 = 1.0e-6 from [0:inf);      // r3_reach, losses on n1
    parameter real gloss2 = 1.0e-6 from [0:inf);      // r3_reach, losses on n2 with the coupling network
    parameter real c1_fixed = 5.34e-12 from (0:inf);  // cell_trim_array plus core loads on n1
    parameter real c2_fixed = 5.34e-12 from (0:inf);  // cell_trim_array plus core loads on n2
    parameter real c_unit = 41.6e-15 from (0:inf);    // cell_trim_array, one unit per side
    // Each bit's weight in n_units, 2^i unless the array bench measured otherwise.
    parameter real w0 = 1 from [0:inf);
    parameter real w1 = 2 from [0:inf);
    parameter real w2 = 4 from [0:inf);
    parameter real w3 = 8 from [0:inf);
    parameter real w4 = 16 from [0:inf);
    parameter real w5 = 32 from [0:inf);
    parameter real w6 = 64 from [0:inf);

    // OTA_AGC PAIR
    parameter real i_steer = 5e-6 from (0:inf);       // bias, igm3 plus igm4
    parameter real gm_agc = 10e-6 from (0:inf);       // cell_ota_agc, one cell at 2.5 uA
    parameter real gm_exponent = 0.25 from [0:1];     // cell_ota_agc, Gm against tail current
    // A tanh scale of 0.5 V, where 5 uA per side over 10 uS saturates, compressed the gm4 cells
    // so hard that the start stalled near 160 mV. 1 V is an estimate until the cell bench fits it.
    parameter real v_compress = 1.0 from (0:inf);     // cell_ota_agc, tanh scale at 2.5 uA

    // PEAK DETECTOR
    parameter real k_couple = 0.95 from (0:1];        // r1_detector, coupling divider
    parameter real n_ut = 36e-3 from (0:inf);         // r1_detector, follower slope n kT/q
    parameter real i_unit = 25e-9 from (0:inf);       // r1_detector, one discharge unit
    parameter real c_hold = 12e-12 from (0:inf);      // r1_detector, hold capacitor
    parameter real v_amp = 0.125 from (0:inf);        // vamp less vcm, a macro input
    parameter real rep_fraction = 0.162 from [0:1);   // r1_detector, replica tap under vamp
    parameter real rel_step = 31.25e-3 from [0:inf);  // r1_detector, release tap under replica
    parameter real t_ready = 6e-6 from (0:inf);       // startup_enable, detector ready timer

    // AGC INTEGRATOR
    parameter real i_int = 125e-9 from (0:inf);       // agc_integrator alone (no bench yet), tail
    parameter real v_int = 72e-3 from (0:inf);        // agc_integrator alone, input pair tanh scale
    parameter real r_zero = 435e3 from (0:inf);       // agc_integrator alone, zero resistor
    parameter real c_int = 19.8e-12 from (0:inf);     // agc_integrator alone, filter capacitor
    parameter real c_ripple = 2.0e-12 from (0:inf);   // agc_integrator alone, ripple capacitor
    // v_steer is set for a stable envelope loop, not from a block figure. At a pair's own
    // 67 mV the loop crossed over above the detector pole and the envelope hunted.
    parameter real v_steer = 0.5 from (0:inf);        // loop, vctl sweep of the steering share
    parameter real v_preset = 0.10;                   // amp, settled vctl at tt above the small-signal balance
    parameter real v_boost = 0.05 from [0:inf);       // startup_enable, growth per cycle before release
    parameter real t_timeout = 110e-6 from (0:inf);   // startup_enable, start timeout after ready

    real n_units, c1, c2, enabled, rdy, hold;
    real g_need, low, high, mid, g_mid, v_balance;
    integer step;
    real i3, i4, i_gm3, i_gm4, share4;
    real side, i_follow, rep, rel, fire, i_in;

    // One ota_agc cell. Gm goes as the tail current to gm_exponent and the output saturates at
    // a current in proportion to the tail, so the lighter gm4 cells compress first.
    analog function real agc_cell;
        input i_tail, v_in, gm_ref, i_ref, exponent, v_ref;
        real i_tail, v_in, gm_ref, i_ref, exponent, v_ref, ratio, v_linear;
        begin
            ratio = i_tail / i_ref + 1e-9;
            v_linear = v_ref * pow(ratio, 1 - exponent);
            agc_cell = gm_ref * pow(ratio, exponent) * v_linear * tanh(v_in / v_linear);
        end
    endfunction

    analog begin
        n_units = (w0 * V(b0) + w1 * V(b1) + w2 * V(b2) + w3 * V(b3) + w4 * V(b4) + w5 * V(b5)
                 + w6 * V(b6)) / v_logic;
        c1 = c1_fixed + n_units * c_unit;
        c2 = c2_fixed + n_units * c_unit;

        // ENABLE AND READY
        // Smooth weights stand in for the logic, so the solver never meets a step. ready and late
        // are timers in microseconds.
        enabled = 0.5 * (1 + tanh((V(en) - 0.5) / 0.02));
        I(ready) <+ 1e-12 * ddt(V(ready)) - enabled * 1e-6;
        I(ready) <+ (1 - enabled) * V(ready) * 1e-4;
        rdy = 0.5 * (1 + tanh((V(ready) - t_ready * 1e6) / 0.05));
        hold = 1 - enabled * rdy;

        I(late) <+ 1e-12 * ddt(V(late)) - rdy * 1e-6;
        I(late) <+ (1 - rdy) * V(late) * 1e-4;

        // BALANCE POINT
        // Bisection for the share of i_steer where gm4 cancels gm3 and the losses at small
        // amplitude. The preset is placed there, so a parameter change needs no new preset.
        g_need = gloss2 + gloss1 * c2 / c1;
        low = 0.001;
        high = 0.999;
        for (step = 0; step < 40; step = step + 1) begin
            mid = 0.5 * (low + high);
            g_mid = 2 * gm_agc * pow(mid, gm_exponent) - gm_agc * pow(2 * (1 - mid), gm_exponent);
            if (g_mid > g_need)
                high = mid;
            else
                low = mid;
        end
        v_balance = v_steer * atanh(2 * mid - 1);

        // STEERING
        share4 = 0.5 * (1 + tanh((V(vctl) + v_boost * V(q)) / v_steer));
        i4 = i_steer * share4;
        i3 = i_steer - i4;
        i_gm3 = agc_cell(i3, V(v2), gm_agc, 0.5 * i_steer, gm_exponent, v_compress);
        i_gm4 = 2 * agc_cell(0.5 * i4, V(v2), gm_agc, 0.5 * i_steer, gm_exponent, v_compress);

        // INTEGRATORS
        // en low clamps both states to zero, so the kick input alone starts the growth.
        I(v1) <+ c1 * ddt(V(v1)) - enabled * (gm1 * V(v2) - gloss1 * V(v1));
        I(v1) <+ (1 - enabled) * V(v1) * 1e-3;
        I(v2) <+ c2 * ddt(V(v2) - V(kick)) - enabled * (-gm2 * V(v1) - gloss2 * V(v2) - i_gm3 + i_gm4);
        I(v2) <+ (1 - enabled) * V(v2) * 1e-3;

        // PEAK DETECTOR
        // Both followers are exponential in their gate drive, so pk carries the real ripple,
        // the conduction offset and the droop pole without any event. pk is referred to the
        // follower's Vgs at one unit.
        side = 0.5 * k_couple * V(v2);
        i_follow = i_unit * (limexp((side - V(pk)) / n_ut) + limexp((-side - V(pk)) / n_ut));
        I(pk) <+ c_hold * ddt(V(pk)) - (1 - hold) * (i_follow - 2 * i_unit);
        I(pk) <+ hold * (V(pk) + 0.1) * 1e-6;

        rep = v_amp * (1 - rep_fraction) - n_ut * ln(3.0);
        rel = rep - rel_step;

        // START LATCH
        // q falls once pk passes rel or the timeout runs out. Below 0.5 it pulls itself to zero,
        // so a later dip of pk under rel cannot set it again.
        fire = 0.5 * (1 + tanh((V(pk) - rel) / 2e-3)) + 0.5 * (1 + tanh((V(late) - t_timeout * 1e6) / 0.05))
             + 0.5 * (1 + tanh((0.5 - V(q)) / 0.05));
        I(q) <+ 1e-12 * ddt(V(q)) + (1 - hold) * fire * V(q) * 50e-6;
        I(q) <+ hold * (V(q) - 1) * 1e-3;

        // AGC INTEGRATOR
        // A large amplitude lowers vctl, which moves current from gm4 to gm3. The preset holds
        // vctl and vz while q is high.
        i_in = (1 - V(q)) * i_int * tanh((rep - V(pk)) / v_int);
        I(vctl) <+ c_ripple * ddt(V(vctl)) - i_in + (V(vctl) - V(vz)) / r_zero;
        I(vz) <+ c_int * ddt(V(vz)) - (V(vctl) - V(vz)) / r_zero;
        I(vctl) <+ (V(q) + hold) * (V(vctl) - v_balance - v_preset) * 1e-3;
        I(vz) <+ (V(q) + hold) * (V(vz) - v_balance - v_preset) * 1e-3;
    end
endmodule
