Maara-Tone settled amplitude at code 64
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

* CODE 64
Vhi hi 0 {vdd}
Vlo lo 0 0
Xdut outp outn vcm vamp en lo lo lo lo lo lo hi osc vdd 0 maaratone
Cosc osc 0 20f

* LOAD AND KICK
* The kick lands 29 us after the enable edge, after the detector's ready timer at every corner,
* and sets n2 about 250 mV apart. pk passes rel within a cycle and the integrator takes over
* near the settled amplitude, so the span needs no growth from 1 mV, which the startup bench
* covers.
Clp outp 0 0.5p
Cln outn 0 0.5p
Ikick outp outn pulse(0 58u 30u 5n 5n 10n 1)

.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(xdut.n1p) v(xdut.n1n) v(xdut.pk) v(xdut.rep) v(xdut.xagc.vctl) v(xdut.xatk.atkb) v(xdut.xagc.q)
tran 40n 170u
set wr_vecnames
set wr_singlescale
wrdata amp.txt v(outp) v(outn) v(vcm) v(xdut.n1p) v(xdut.n1n) v(xdut.pk) v(xdut.rep) v(xdut.xagc.vctl) v(xdut.xatk.atkb) v(xdut.xagc.q)
.endc
.end
