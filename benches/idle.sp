Maara-Tone supply current with en low, code 64
.include ../spice/osc_core.sp
.include ../spice/maaratone.sp

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcmi 0 0.8
Rcm vcmi vcm 10k
Vamp vampi 0 0.925
Ramp vampi vamp 10k
Ven eni 0 0
Ren eni en 1k
Vhi hi 0 {vdd}
Vlo lo 0 0

Xdut outp outn vcm vamp en lo lo lo lo lo lo hi osc vdd 0 maaratone
Clp outp 0 0.5p
Cln outn 0 0.5p
Cosc osc 0 20f

* A transient rather than an operating point, because a failed operating point falls back to a
* transient one that can leave the latches metastable.
.control
set num_threads=1
save i(vdd)
tran 100n 50u
meas tran idd avg i(vdd) from=40u to=50u
let idle_ua = -idd*1e6
print idle_ua
.endc
.end
