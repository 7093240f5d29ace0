Maara-Tone start-up after en was low for 100 us

* REFERENCES
Vcm vcmi 0 0.8
Rcm vcmi vcm 10k
Vamp vampi 0 0.925
Ramp vampi vamp 10k
Vlo lo 0 0

* RUNNING, EN LOW FROM 150 US TO 250 US
Vdd vdd 0 {vdd}
Ven eni 0 pwl(0 0 2u 0 2.02u {vdd} 150u {vdd} 150.02u 0 250u 0 250.02u {vdd})
Ren eni en 1k
Xdut outp outn vcm vamp en lo lo lo lo lo lo vdd osc vdd 0 maaratone
Clp outp 0 0.5p
Cln outn 0 0.5p
Cosc osc 0 20f

* KICKS
* Each lands 12 us after an enable edge, once the core is biased. Settling is counted from the
* second edge at 250 us.
Ikick1 outp outn pulse(0 1u 14u 5n 5n 10n 1)
Ikick2 outp outn pulse(0 1u 262u 5n 5n 10n 1)

.control
set num_threads=1
save v(outp) v(outn) v(xdut.xagc.q)
tran 20n 510u
set wr_vecnames
set wr_singlescale
wrdata startup.txt v(outp) v(outn) v(xdut.xagc.q)
.endc
.end
