Maara-Tone start-up from an enable edge at 2 us, then again after en was low for 100 us

* REFERENCES
Vcm vcmi 0 0.8
Rcm vcmi vcm 10k
Vamp vampi 0 0.925
Ramp vampi vamp 10k
Vlo lo 0 0

* EN HIGH AT 2 US, LOW FROM 162 US TO 262 US
* The first edge is the enable case, judged up to 162 us; the second is the re-enable case.
Vdd vdd 0 {vdd}
Ven eni 0 pwl(0 0 2u 0 2.02u {vdd} 162u {vdd} 162.02u 0 262u 0 262.02u {vdd})
Ren eni en 1k
Xdut outp outn vcm vamp en lo lo lo lo lo lo vdd osc vdd 0 maaratone
Clp outp 0 0.5p
Cln outn 0 0.5p
Cosc osc 0 20f

* KICKS
* Each lands 12 us after an enable edge, once the bias and the detector's ready timer are up,
* because a kick into the unbiased core dies. Settling is still counted from the edge.
Ikick1 outp outn pulse(0 1u 14u 5n 5n 10n 1)
Ikick2 outp outn pulse(0 1u 274u 5n 5n 10n 1)

.control
set num_threads=1
save v(outp) v(outn) v(xdut.xagc.q) v(xdut.xagc.late)
tran 20n 422u
set wr_vecnames
set wr_singlescale
wrdata startup.txt v(outp) v(outn) v(xdut.xagc.q) v(xdut.xagc.late)
.endc
.end
