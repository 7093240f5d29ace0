Maara-Tone start-up from an enable edge after 1 ms with the bias off

* REFERENCES
Vcm vcmi 0 0.8
Rcm vcmi vcm 10k
Vamp vampi 0 0.925
Ramp vampi vamp 10k
Vlo lo 0 0

* EN LOW FROM POWER-UP, HIGH AT 1 MS
Vdd vdd 0 {vdd}
Ven eni 0 pwl(0 0 1m 0 1.00002m {vdd})
Ren eni en 1k
Xdut outp outn vcm vamp en lo lo lo lo lo lo vdd osc vdd 0 maaratone
Clp outp 0 0.5p
Cln outn 0 0.5p
Cosc osc 0 20f

* KICK
* 12 us after the edge, once the core is biased. Settling is counted from the edge at 1 ms.
Ikick outp outn pulse(0 1u 1.012m 5n 5n 10n 1)

* STEP LIMIT
* The transient runs with a 2 us step limit, so the idle millisecond is cheap, and the
* truncation-error control alone lets a 1 mV oscillation die in 2 us steps. From the enable
* edge on, a dummy 700 kHz sine on its own capacitor holds the step near 20 ns, the step limit
* of the other cases. A digital clock gave no time points at ss_cold, where the operating point
* takes the transient-op fallback.
Vtick tick 0 sin(0 1 700k 1m)
Ctick tick 0 1p

.control
set num_threads=1
save v(outp) v(outn) v(xdut.xagc.q) v(xdut.xagc.late)
tran 20n 1.16m 0 2u
set wr_vecnames
set wr_singlescale
wrdata startup.txt v(outp) v(outn) v(xdut.xagc.q) v(xdut.xagc.late)
.endc
.end
