peak detector reading with a 20 mV differential DC level on its input

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven eni 0 {vdd}
Ren eni en 1k

* 250 MV WITHOUT OFFSET
VPA pas 0 SIN(0.8 0.125 500k 0 0 0)
VNA nas 0 SIN(0.8 -0.125 500k 0 0 0)
RPA pas pa 1k
RNA nas na 1k
VAMPA vampas 0 0.925
RAMPA vampas vampa 10k
IBA vdd iba 2.5u
XA pa na vampa pka repa iba en vdd 0 peak_detector
* integrator gates and the wire between the blocks
CPKA pka 0 70f
CREPA repa 0 70f

* 250 MV WITH OUTP 10 MV UP AND OUTN 10 MV DOWN
VPB pbs 0 SIN(0.81 0.125 500k 0 0 0)
VNB nbs 0 SIN(0.79 -0.125 500k 0 0 0)
RPB pbs pb 1k
RNB nbs nb 1k
VAMPB vampbs 0 0.925
RAMPB vampbs vampb 10k
IBB vdd ibb 2.5u
XB pb nb vampb pkb repb ibb en vdd 0 peak_detector
CPKB pkb 0 70f
CREPB repb 0 70f

* 260 MV WITHOUT OFFSET
* sets the slope that turns a shift of pk into amplitude
VPC pcs 0 SIN(0.8 0.130 500k 0 0 0)
VNC ncs 0 SIN(0.8 -0.130 500k 0 0 0)
RPC pcs pc 1k
RNC ncs nc 1k
VAMPC vampcs 0 0.925
RAMPC vampcs vampc 10k
IBC vdd ibc 2.5u
XC pc nc vampc pkc repc ibc en vdd 0 peak_detector
CPKC pkc 0 70f
CREPC repc 0 70f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(pka) v(pkb) v(pkc)
tran 20n 140u

* LAST 20 PERIODS
meas tran pk_250 avg v(pka) from=100u to=140u
meas tran pk_offset avg v(pkb) from=100u to=140u
meas tran pk_260 avg v(pkc) from=100u to=140u

let slope = (pk_260 - pk_250)/10m
let offset_shift_pct = (pk_offset - pk_250)/slope/250m*100
print slope
print offset_shift_pct
.endc
.end
