// Behavioural model of the OTA-C quadrature core and its AGC envelope, continuous time only.
`include "constants.vams"
`include "disciplines.vams"

module maaratone_osc(en, kick, b0, b1, b2, b3, b4, b5, b6, v1, v2, pk, vctl, q);
    input en, kick, b0, b1, b2, b3, b4, b5, b6;
    output v1, v2, pk, vctl, q;
    electrical en, kick, b0, b1, b2, b3, b4, b5, b6, v1, v2, pk, vctl, q;
    electrical vz, ready, late, mirror;

    // Defaults are the tt figures of benches/model.py, which extracts every parameter at its own
    // corner from block simulations, except those whose comment calls them an estimate.

    // CORE
    // The code arrives as seven bits, b0 the least significant, each a voltage from 0 to v_logic,
    // so the trim logic can drive it; a bit counts in proportion to its voltage.
    parameter real v_logic = 1.2 from (0:inf);
    parameter real gm1 = 26.34e-6 from (0:inf);       // core AC, -Y12 at the oscillation frequency
    parameter real gm2 = 26.36e-6 from (0:inf);       // core AC, Y21
    // Odd terms of gm1 and gm2 per V^2 and V^4, from describing functions of one ota's DC sweep.
    // The sweep reaches 0.4 V, so the polynomial holds its value beyond that.
    parameter real ota_k3 = -40.42e-3;                // ota DC sweep, compresses at tt, expands at ff_hot
    parameter real ota_k5 = -9.018e-3;                // ota DC sweep
    parameter real gloss1 = 1.51e-6 from [0:inf);     // core AC, Re(Y11) with the slicer
    parameter real gloss2 = 4.363e-6 from [0:inf);    // core AC, Re(Y22) less the gm3 and gm4 cells
    parameter real c1_fixed = 5.367e-12 from (0:inf); // core AC at code 64 less bit 6, slicer included
    parameter real c2_fixed = 6.143e-12 from (0:inf); // core AC at code 64 less bit 6
    parameter real c_unit = 41.45e-15 from (0:inf);   // trim_array AC, (C(127) - C(0)) / 127 per side
    // Each bit's weight in units with every other bit off, and a term for each pair of bits on
    // together. The units of a bit change with the state of the others, which a weight per bit
    // alone misses by up to 3.7 units.
    parameter real w0 = 1.186 from [0:inf);           // trim_array AC, least squares over 37 codes
    parameter real w1 = 2.593 from [0:inf);
    parameter real w2 = 5.189 from [0:inf);
    parameter real w3 = 9.968 from [0:inf);
    parameter real w4 = 19.24 from [0:inf);
    parameter real w5 = 36.12 from [0:inf);
    parameter real w6 = 67.02 from [0:inf);
    parameter real w01 = -0.2905;
    parameter real w02 = -87.42e-3;
    parameter real w03 = -84.46e-3;
    parameter real w04 = -2.664e-3;
    parameter real w05 = -65.13e-3;
    parameter real w06 = -0.1499;
    parameter real w12 = -0.6526;
    parameter real w13 = -80.33e-3;
    parameter real w14 = -2.878e-3;
    parameter real w15 = -0.1301;
    parameter real w16 = -0.2783;
    parameter real w23 = -0.7705;
    parameter real w24 = -0.3868;
    parameter real w25 = -0.2463;
    parameter real w26 = -0.4235;
    parameter real w34 = -1.781;
    parameter real w35 = -0.7758;
    parameter real w36 = -0.5867;
    parameter real w45 = -3.347;
    parameter real w46 = -0.8949;
    parameter real w56 = -3.559;

    // OTA_AGC PAIR
    parameter real i_steer = 4.92e-6 from (0:inf);    // agc_integrator DC, igm3 plus igm4
    parameter real gm_agc = 10.15e-6 from (0:inf);    // ota_agc DC sweep, one cell at i_steer / 2
    parameter real gm_exponent = 0.1598 from [0:1];   // ota_agc DC sweep, Gm against tail current
    parameter real v_compress = 2.183 from (0:inf);   // ota_agc DC sweep wired as gm3, tanh scale at i_steer / 2
    // Wired as gm4 the cell's drain swings against its gate, so it compresses harder there.
    parameter real v_compress4 = 2.272 from (0:inf);  // ota_agc DC sweep wired as gm4

    // PEAK DETECTOR
    // pk is referred to the level it holds with no signal, so a follower at one unit of current
    // has zero gate drive. k_couple and n_ut are source-referred: they take up the coupling
    // divider and the follower's slope factor.
    parameter real k_couple = 0.8416 from (0:1];      // detector transient, pk against amplitude
    parameter real n_ut = 27.25e-3 from (0:inf);      // detector transient, pk against amplitude
    parameter real i_unit = 26.56e-9 from (0:inf);    // detector AC, conductance of pk times n_ut / 2
    parameter real c_hold = 12.14e-12 from (0:inf);   // detector AC, capacitance of pk
    parameter real v_amp = 0.125 from (0:inf);        // vamp less vcm, a macro input
    parameter real rep_fraction = 0.2544 from [0:1);  // detector op, replica level fitted to rep
    parameter real rel_step = 27.85e-3 from [0:inf);  // detector op, rep less rel
    parameter real t_ready = 10.07e-6 from (0:inf);   // detector from enable, en to rdy
    // An estimate, not extracted: three times the slowest release by the comparator in the
    // model's envelope record over the box (82 us after enable at 1.08 V and 27 C, run E1).
    parameter real t_watchdog = 250e-6 from (0:inf);  // watchdog after ready, for a start that never reaches rel

    // AGC INTEGRATOR
    // pk settles where the integrator's current is zero, v_offset above rep with vctl at the
    // steering centre; g_int moves that point as vctl leaves the centre.
    parameter real i_int = 80.54e-9 from (0:inf);     // agc_integrator DC, output current
    parameter real v_int = 65.33e-3 from (0:inf);     // agc_integrator DC, input pair tanh scale
    parameter real v_offset = -282.6e-6;              // agc_integrator DC, pk less rep at zero current
    parameter real g_int = 29.87e-9 from [0:inf);     // agc_integrator AC, output conductance
    // The input pair's tail is off while q is high, so after the release the pk side draws its
    // current at once while the load mirror, starting from zero current, turns on later.
    parameter real t_mirror = 906.2e-9 from (0:inf);  // agc_integrator release, mirror's charge lag
    parameter real r_zero = 518.9e3 from (0:inf);     // agc_integrator AC, zero resistor
    parameter real c_int = 19.86e-12 from (0:inf);    // agc_integrator AC, filter capacitor
    parameter real c_ripple = 2.031e-12 from (0:inf); // agc_integrator AC, ripple capacitor
    // vctl is referred to the steering centre, where igm3 and igm4 are equal with the boost off.
    parameter real v_steer = 84.69e-3 from (0:inf);   // agc_integrator DC, tanh scale of the share
    parameter real v_preset = -36.53e-3;              // agc_integrator op, preset level of vctl
    // A negative boost is allowed so that a sweep of the held steering can reach zero net gain.
    parameter real v_boost = 37.95e-3;                // agc_integrator DC, shift of the centre while q is high

    // FAST ATTACK
    // A conductance on n2 alone, never charge on the integrator, because pk droops only about
    // 4 mV/us and a pulse on vz would swing the steering fully to gm3.
    parameter real v_attack = 10e-3 from (0:inf);     // pk above rep that switches it on
    parameter real g_attack = 0.15 * gm1 from [0:inf); // an estimate, not a circuit figure yet

    real d0, d1, d2, d3, d4, d5, d6, n_units, c1, c2, enabled, rdy, hold;
    real i3, i4, x1, x2, i_gm1, i_gm2, i_gm3, i_gm4, share4;
    real side, i_follow, rep, rel, fire, drive, i_in, attack;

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
        d0 = V(b0) / v_logic;
        d1 = V(b1) / v_logic;
        d2 = V(b2) / v_logic;
        d3 = V(b3) / v_logic;
        d4 = V(b4) / v_logic;
        d5 = V(b5) / v_logic;
        d6 = V(b6) / v_logic;
        n_units = w0 * d0 + w1 * d1 + w2 * d2 + w3 * d3 + w4 * d4 + w5 * d5 + w6 * d6
                + d0 * (w01 * d1 + w02 * d2 + w03 * d3 + w04 * d4 + w05 * d5 + w06 * d6)
                + d1 * (w12 * d2 + w13 * d3 + w14 * d4 + w15 * d5 + w16 * d6)
                + d2 * (w23 * d3 + w24 * d4 + w25 * d5 + w26 * d6)
                + d3 * (w34 * d4 + w35 * d5 + w36 * d6)
                + d4 * (w45 * d5 + w46 * d6)
                + d5 * w56 * d6;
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

        // STEERING
        share4 = 0.5 * (1 + tanh((V(vctl) + v_boost * V(q)) / v_steer));
        i4 = i_steer * share4;
        i3 = i_steer - i4;
        i_gm3 = agc_cell(i3, V(v2), gm_agc, 0.5 * i_steer, gm_exponent, v_compress);
        i_gm4 = 2 * agc_cell(0.5 * i4, V(v2), gm_agc, 0.5 * i_steer, gm_exponent, v_compress4);

        // INTEGRATORS
        // en low clamps both states to zero, so the kick input alone starts the growth.
        x1 = min(max(V(v1), -0.4), 0.4);
        x2 = min(max(V(v2), -0.4), 0.4);
        i_gm1 = gm1 * V(v2) * (1 + ota_k3 * x2 * x2 + ota_k5 * x2 * x2 * x2 * x2);
        i_gm2 = gm2 * V(v1) * (1 + ota_k3 * x1 * x1 + ota_k5 * x1 * x1 * x1 * x1);
        I(v1) <+ c1 * ddt(V(v1)) - enabled * (i_gm1 - gloss1 * V(v1));
        I(v1) <+ (1 - enabled) * V(v1) * 1e-3;
        I(v2) <+ c2 * ddt(V(v2) - V(kick)) - enabled * (-i_gm2 - gloss2 * V(v2) - i_gm3 + i_gm4);
        I(v2) <+ (1 - enabled) * V(v2) * 1e-3;

        // PEAK DETECTOR
        // Both followers are exponential in their gate drive, so pk carries the real ripple,
        // the conduction offset and the droop pole without any event.
        side = 0.5 * k_couple * V(v2);
        i_follow = i_unit * (limexp((side - V(pk)) / n_ut) + limexp((-side - V(pk)) / n_ut));
        I(pk) <+ c_hold * ddt(V(pk)) - (1 - hold) * (i_follow - 2 * i_unit);
        I(pk) <+ hold * (V(pk) + 0.1) * 1e-6;

        rep = v_amp * (1 - rep_fraction) - n_ut * ln(3.0);
        rel = rep - rel_step;

        // FAST ATTACK
        attack = 0.5 * (1 + tanh((V(pk) - rep - v_attack) / 1e-3));
        I(v2) <+ enabled * attack * g_attack * V(v2);

        // START LATCH
        // q falls once pk passes rel. The watchdog ends only a start that never gets there.
        // Below 0.5 q pulls itself to zero, so a later dip of pk under rel cannot set it again.
        fire = 0.5 * (1 + tanh((V(pk) - rel) / 2e-3)) + 0.5 * (1 + tanh((V(late) - t_watchdog * 1e6) / 0.05))
             + 0.5 * (1 + tanh((0.5 - V(q)) / 0.05));
        I(q) <+ 1e-12 * ddt(V(q)) + (1 - hold) * fire * V(q) * 50e-6;
        I(q) <+ hold * (V(q) - 1) * 1e-3;

        // AGC INTEGRATOR
        // A large amplitude lowers vctl, which moves current from gm4 to gm3. The preset holds
        // vctl and vz at v_preset while q is high, as the circuit's vset switches do.
        // The mirrored half is a state in nA that follows with t_mirror and is empty while q is high.
        drive = tanh((rep + v_offset - V(pk)) / v_int);
        I(mirror) <+ 1e-6 * (t_mirror * ddt(V(mirror)) + V(mirror) - (1 - V(q)) * 0.5e9 * i_int * (1 + drive));
        i_in = (1 - V(q)) * (1e-9 * V(mirror) - 0.5 * i_int * (1 - drive) - g_int * V(vctl));
        I(vctl) <+ c_ripple * ddt(V(vctl)) - i_in + (V(vctl) - V(vz)) / r_zero;
        I(vz) <+ c_int * ddt(V(vz)) - (V(vctl) - V(vz)) / r_zero;
        I(vctl) <+ (V(q) + hold) * (V(vctl) - v_preset) * 1e-3;
        I(vz) <+ (V(q) + hold) * (V(vz) - v_preset) * 1e-3;
    end
endmodule
