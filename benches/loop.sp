Maara-Tone whole loop: macro and trim search in d_cosim
.include ../spice/osc_core.sp
.include ../spice/maaratone.sp

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcmi 0 0.8
Rcm vcmi vcm 10k
Vamp vampi 0 0.925
Ramp vampi vamp 10k

* CONTROL
* reset released at 1 us, en and start at 2 us
Vrst rst_s 0 pwl(0 0 1u 0 1.005u {vdd})
Rrst rst_s rst 100
Ven en_s 0 pwl(0 0 2u 0 2.02u {vdd})
Ren en_s en 1k
Vstart start_s 0 pwl(0 0 2u 0 2.005u {vdd})
Rstart start_s start 100

* MACRO
Xdut outp outn vcm vamp en c0 c1 c2 c3 c4 c5 c6 osc vdd 0 maaratone
Clp outp 0 0.5p
Cln outn 0 0.5p
* The kick lands 12 us after en, once the bias and the detector's ready timer are up. A kick
* into the unbiased core dies.
Ikick outp outn pulse(0 1u 14u 5n 5n 10n 1)

* TRIM LOGIC
* trim_ctrl runs in Verilator: the Icarus shim reports a time reversal each time ngspice rejects
* a step across a clock edge, and ngspice counts that as an error.
* The 16 MHz clock reaches only trim_ctrl, so it is a digital oscillator with 1 ns edges. An
* analog clock through a bridge tripled the run time, past the loop bench's 15-minute bound.
Vclkctl clkctl 0 1
aclk clkctl clk_d clock
.model clock d_osc(cntl_array=[0 2] freq_array=[16e6 16e6] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)
aadc [osc rst en start] [osc_d rst_d en_d start_d] adc
.model adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p
adut [osc_d start_d en_d rst_d clk_d] [fail_d done_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] null dut
.model dut d_cosim simulation="$ROOT/build/trim_ctrl_cosim.so" delay=100p
adac [c0_d c1_d c2_d c3_d c4_d c5_d c6_d done_d fail_d] [c0 c1 c2 c3 c4 c5 c6 donev failv] dac
.model dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
Bcode codev 0 V=(v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5)+64*v(c6))/{vdd}

* END OF RUN
* done delayed by tau = 32 us passes 0.632 of its swing 16 oscillator periods after it rises.
Bdone donen 0 V=v(donev)/{vdd}
Rdly donen dly 3.2meg
Cdly dly 0 10p

* A looser tolerance than 2e-4 moved the trimmed code by one at tt.
.options reltol=2e-4

.control
set num_threads=1
save v(outp) v(outn) v(donev) v(failv) v(codev) v(dly)
stop when v(dly) > 0.632
tran 40n 900u
let last = length(time) - 1
let code = v(codev)[last]
let done = v(donev)[last]
let fail = v(failv)[last]
let stop_us = time[last]*1e6
print code done fail stop_us
* The record is written on the simulator's own time points, because linearize would pad it
* with zeros from the stop to the end of the tran span.
set wr_vecnames
set wr_singlescale
wrdata loop.txt v(outp) v(outn) v(donev) v(codev)
.endc
.end
