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

* KICK
* 12 us after the supply is at 95% (95 us), once the core is biased. Settling is counted from 95 us.
Ikick outp outn pulse(0 1u 107u 5n 5n 10n 1)

.control
set num_threads=1
save v(outp) v(outn) v(xdut.xagc.q)
tran 20n 355u
set wr_vecnames
set wr_singlescale
wrdata startup.txt v(outp) v(outn) v(xdut.xagc.q)
.endc
.end
