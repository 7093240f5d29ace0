Maara-Tone start-up from a 100 us supply ramp with en held high

* REFERENCES
Vcm vcmi 0 0.8
Rcm vcmi vcm 10k
Vamp vampi 0 0.925
Ramp vampi vamp 10k
Vlo lo 0 0

* SUPPLY RAMP OVER 100 US WITH EN HIGH
Vdd vdd 0 pwl(0 0 100u {vdd})
Ren vdd en 1k
Xdut outp outn vcm vamp en lo lo lo lo lo lo vdd osc vdd 0 maaratone
Clp outp 0 0.5p
Cln outn 0 0.5p
Cosc osc 0 20f

* KICKS
* Noise starts the growth as soon as the core has gain, which on this ramp comes between 70 and
* 105 us with the corner. One kick every 10 us through the last 30% of the ramp, and one at
* 107 us, stand in for it. Settling is counted from 95 us.
Ikick70 outp outn pulse(0 1u 70u 5n 5n 10n 1)
Ikick80 outp outn pulse(0 1u 80u 5n 5n 10n 1)
Ikick90 outp outn pulse(0 1u 90u 5n 5n 10n 1)
Ikick100 outp outn pulse(0 1u 100u 5n 5n 10n 1)
Ikick107 outp outn pulse(0 1u 107u 5n 5n 10n 1)

.control
set num_threads=1
save v(outp) v(outn) v(xdut.xagc.q) v(xdut.xagc.late)
tran 20n 255u
set wr_vecnames
set wr_singlescale
wrdata startup.txt v(outp) v(outn) v(xdut.xagc.q) v(xdut.xagc.late)
.endc
.end
