Maara-Tone start-up with en falling during the growth

* REFERENCES
Vcm vcmi 0 0.8
Rcm vcmi vcm 10k
Vamp vampi 0 0.925
Ramp vampi vamp 10k
Vlo lo 0 0

* EN HIGH AT 2 US, LOW FROM 32 US TO 37 US
* At 32 us the envelope is still growing at every corner: about 60 mV at tt, 90 mV at ff_hot
* and a few mV at ss_cold, where the detector is ready later.
Vdd vdd 0 {vdd}
Ven eni 0 pwl(0 0 2u 0 2.02u {vdd} 32u {vdd} 32.02u 0 37u 0 37.02u {vdd})
Ren eni en 1k
Xdut outp outn vcm vamp en lo lo lo lo lo lo vdd osc vdd 0 maaratone
Clp outp 0 0.5p
Cln outn 0 0.5p
Cosc osc 0 20f

* KICKS
* Each lands 12 us after an enable edge, once the core is biased. Settling is counted from the
* second edge at 37 us.
Ikick1 outp outn pulse(0 1u 14u 5n 5n 10n 1)
Ikick2 outp outn pulse(0 1u 49u 5n 5n 10n 1)

.control
set num_threads=1
save v(outp) v(outn) v(xdut.xagc.q) v(xdut.xagc.late)
tran 20n 197u
set wr_vecnames
set wr_singlescale
wrdata startup.txt v(outp) v(outn) v(xdut.xagc.q) v(xdut.xagc.late)
.endc
.end
