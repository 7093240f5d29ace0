trim array bottom plates at code 0, held and just switched off

* SUPPLY AND SIGNAL
VSUP sup 0 {vdd}
RSUP sup vdd 1
VP sp 0 SIN(0.8 0.125 500k 0 0 0)
VN sn 0 SIN(0.8 -0.125 500k 0 0 0)
RP1 sp p1 1k
RN1 sn n1 1k
RP2 sp p2 1k
RN2 sn n2 1k

* CODE 0 FROM THE START
RC10 c1 0 1k
XA1 p1 n1 c1 c1 c1 c1 c1 c1 c1 vdd 0 trim_array

* CODE 127 TO 0 AT THE POSITIVE PEAK OF p
* Every bottom plate of side p is released at 0 V while its top plate is 125 mV
* above the mean, so the next trough takes the plate to its lowest level.
VCODE code 0 PULSE({vdd} 0 2.5u 2n 2n 1 2)
RC20 code c2 1k
XA2 p2 n2 c2 c2 c2 c2 c2 c2 c2 vdd 0 trim_array

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(xa1.botp0) v(xa1.botp1) v(xa1.botp2) v(xa1.botp3) v(xa1.botp4) v(xa1.botp5) v(xa1.botp6)
+ v(xa1.botn0) v(xa1.botn1) v(xa1.botn2) v(xa1.botn3) v(xa1.botn4) v(xa1.botn5) v(xa1.botn6)
+ v(xa2.botp0) v(xa2.botp1) v(xa2.botp2) v(xa2.botp3) v(xa2.botp4) v(xa2.botp5) v(xa2.botp6)
+ v(xa2.botn0) v(xa2.botn1) v(xa2.botn2) v(xa2.botn3) v(xa2.botn4) v(xa2.botn5) v(xa2.botn6)
tran 5n 12u 0 5n

* Samples before the switch-off of XA2 are lifted by 10 V to leave them out.
* Each minimum is preset to -10 V, so a plate that cannot be read fails.
let skip = 10*(time lt 2.6u)
let held = 10
let switched = 10
foreach plate botp0 botp1 botp2 botp3 botp4 botp5 botp6 botn0 botn1 botn2 botn3 botn4 botn5 botn6
  let lowest = -10
  let lowest = vecmin(v(xa1.$plate))
  let held = min(held, lowest)
  let lowest = -10
  let lowest = vecmin(v(xa2.$plate) + skip)
  let switched = min(switched, lowest)
end

let bottom_min_v = held
print bottom_min_v
let bottom_min_v = switched
print bottom_min_v
.endc
.end
