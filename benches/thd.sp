Maara-Tone THD at codes 64 and 0
.include ../spice/osc_core.sp
.include ../spice/maaratone.sp

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcmi 0 0.8
Rcm vcmi vcm 10k
Vamp vampi 0 0.925
Ramp vampi vamp 10k
Ven eni 0 pwl(0 0 1u 0 1.02u {vdd})
Ren eni en 1k
Vhi hi 0 {vdd}
Vlo lo 0 0

* CODE 64
Xmid p64 n64 vcm vamp en lo lo lo lo lo lo hi osc64 vdd 0 maaratone
Cp64 p64 0 0.5p
Cn64 n64 0 0.5p
Cosc64 osc64 0 20f

* CODE 0, EVERY SWITCH OFF
Xlow p0 n0 vcm vamp en lo lo lo lo lo lo lo osc0 vdd 0 maaratone
Cp0 p0 0 0.5p
Cn0 n0 0 0.5p
Cosc0 osc0 0 20f

* KICKS
* 29 us after the enable edge, after the detector's ready timer at every corner, each sets its
* macro about 250 mV apart, so the integrator takes over near the settled amplitude.
Ikick64 p64 n64 pulse(0 58u 30u 5n 5n 10n 1)
Ikick0 p0 n0 pulse(0 58u 30u 5n 5n 10n 1)

.options reltol=5e-4

.control
set num_threads=1
save v(p64) v(n64) v(p0) v(n0)
tran 20n 150u
set wr_vecnames
set wr_singlescale
wrdata thd.txt v(p64) v(n64) v(p0) v(n0)
.endc
.end
