Maara-Tone supply current, oscillating and settled at code 64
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

Xdut outp outn vcm vamp en lo lo lo lo lo lo hi osc vdd 0 maaratone
Clp outp 0 0.5p
Cln outn 0 0.5p
Cosc osc 0 20f

* KICK
* 29 us after the enable edge, after the detector's ready timer at every corner, it sets n2 about
* 250 mV apart, so the integrator takes over near the settled amplitude.
Ikick outp outn pulse(0 58u 30u 5n 5n 10n 1)

.options reltol=5e-4

.control
set num_threads=1
save v(outp) i(vdd)
tran 20n 130u
meas tran idd avg i(vdd) from=100u to=130u
let idd_ua = -idd*1e6
print idd_ua
.endc
.end
