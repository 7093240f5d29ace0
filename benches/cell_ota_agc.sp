ota_agc transconductance at balance with both outputs held at vcm

* SUPPLY AND BIAS
* 2.5 uA is the balance current, with the AGC steering half of its range into each cell
Vdd vdd 0 {vdd}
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

X1 inp inn outp outn ibias en enb vdd 0 ota_agc

.options method=gear reltol=1e-4

.control
set num_threads=1
ac lin 1 500k 500k
let gm_us = mag(i(voutp) - i(voutn)) * 1e6
print gm_us
.endc

.end
