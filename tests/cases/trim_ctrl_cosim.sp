trim_ctrl in d_cosim against a behavioural VCO that reaches 500 kHz at code 44

* BENCH SOURCES
Vclk clk_s 0 PULSE(0 1.2 0 5n 5n 26.25n 62.5n)
Rclk clk_s clk 100
Vrst rst_s 0 PWL(0 0 1u 0 1.005u 1.2)
Rrst rst_s rst 100
Ven en_s 0 PWL(0 0 2u 0 2.005u 1.2)
Ren en_s en 100
Vstart start_s 0 PWL(0 0 5u 0 5.005u 1.2)
Rstart start_s start 100

* LOGIC
aadc [osc clk rst en start] [osc_d clk_d rst_d en_d start_d] adc
.model adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p
adut [osc_d start_d en_d rst_d clk_d] [fail_d done_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] null dut
.model dut d_cosim simulation="ivlng" sim_args=["build/trim_ctrl_cosim.vvp"] delay=100p
adac [c0_d c1_d c2_d c3_d c4_d c5_d c6_d done_d fail_d] [c0 c1 c2 c3 c4 c5 c6 done fail] dac
.model dac dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=1n t_fall=1n

* VCO
* f(code) = 500 kHz C(44) / C(code) with C(code) = 6.15 pF + code 41.6 fF.
Bcode code 0 V=(v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5)+64*v(c6))/1.2
Bfreq freq 0 V=500e3*(6.15+0.0416*44)/(6.15+0.0416*v(code))
aphase freq phase integrator
.model integrator int(gain=1 out_ic=0 out_lower_limit=-1 out_upper_limit=1e4 limit_range=1e-3)
Bosc osc_v 0 V=0.6+0.6*tanh(50*sin(2*3.141592653589793*v(phase)))
Rosc osc_v osc 100

.control
set num_threads=1
save code done fail
tran 10n 760u 0 10n
meas tran code_final find v(code) at=759u
meas tran done_final find v(done) at=759u
meas tran fail_final find v(fail) at=759u
meas tran t_done when v(done)=0.6 rise=1
.endc
.end
