trim_array capacitance step between codes 63 and 64

* SUPPLY
Vdd vdd 0 {vdd}

* CODE 63 AND CODE 64
V63lo b63lo 0 0
V63hi b63hi 0 {vdd}
X63 p63 n63 b63hi b63hi b63hi b63hi b63hi b63hi b63lo vdd 0 trim_array
X64 p64 n64 b63lo b63lo b63lo b63lo b63lo b63lo b63hi vdd 0 trim_array

* PLATES AT THE LOOP COMMON MODE, 1 V AC
Vp63 p63 0 dc 0.8 ac 1
Vn63 n63 0 dc 0.8 ac 1
Vp64 p64 0 dc 0.8 ac 1
Vn64 n64 0 dc 0.8 ac 1

.options method=gear reltol=1e-4

.control
set num_threads=1
ac lin 1 500k 500k
let omega = 2 * pi * 500e3
let cp63 = -imag(i(vp63)) / omega
let cn63 = -imag(i(vn63)) / omega
let cp64 = -imag(i(vp64)) / omega
let cn64 = -imag(i(vn64)) / omega
let c63_pf = cp63 * 1e12
let c64_pf = cp64 * 1e12
let step_ff = (cp64 - cp63) * 1e15
let step_n_ff = (cn64 - cn63) * 1e15
print c63_pf c64_pf step_ff step_n_ff
.endc

.end
