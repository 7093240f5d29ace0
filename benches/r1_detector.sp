peak detector against its replica, 250 mV and 260 mV peak differential

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven eni 0 {vdd}
Ren eni en 1k

* DETECTOR AT 250 MV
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

* DETECTOR AT 260 MV
VPB pbs 0 SIN(0.8 0.130 500k 0 0 0)
VNB nbs 0 SIN(0.8 -0.130 500k 0 0 0)
RPB pbs pb 1k
RNB nbs nb 1k
VAMPB vampbs 0 0.925
RAMPB vampbs vampb 10k
IBB vdd ibb 2.5u
XB pb nb vampb pkb repb ibb en vdd 0 peak_detector
CPKB pkb 0 70f
CREPB repb 0 70f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(pka) v(repa) v(pkb) v(repb)
tran 20n 140u

* LAST 20 PERIODS
meas tran pk_250 avg v(pka) from=100u to=140u
meas tran rep_250 avg v(repa) from=100u to=140u
meas tran pk_260 avg v(pkb) from=100u to=140u

* The AGC holds pk at rep, so the offset between them, divided by the slope of pk
* against the differential amplitude, is the amplitude error that it settles at.
let slope = (pk_260 - pk_250)/10m
let pk_minus_rep_mv = 1e3*(pk_250 - rep_250)
let amp_error_pct = -(pk_250 - rep_250)/slope/250m*100
print slope
print pk_minus_rep_mv
print amp_error_pct
.endc
.end
