ota transconductance with both outputs held at vcm

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm 0 0.8
Ven en 0 {vdd}
Venb enb 0 0
Ib vdd ibs 2.5u
Rb ibs ibias 10k

* INPUTS, 1 V AC DIFFERENTIAL THROUGH 1K
Vinp inps 0 dc 0.8 ac 0.5
Vinn inns 0 dc 0.8 ac 0.5 180
Rinp inps inp 1k
Rinn inns inn 1k

* OUTPUTS
* Each output is held at vcm through a 0 V source, so the source current is the short-circuit
* output current and the 8 pF integrator load sees no voltage.
Vhold hold 0 0.8
Voutp outp hold 0
Voutn outn hold 0
Coutp outp 0 8p
Coutn outn 0 8p

X1 inp inn outp outn ibias vcm en enb vdd 0 ota

.options method=gear reltol=1e-4

.control
set num_threads=1
ac lin 1 500k 500k
let gm_us = mag(i(voutp) - i(voutn)) * 1e6
print gm_us
.endc

.end
