bias start-up from enable and from a slow supply ramp

* ENABLE EDGE, STEADY SUPPLY
VSUP1 sup1 0 {vdd}
RSUP1 sup1 vdd1 1
VEN1 drive1 0 PULSE(0 {vdd} 1u 20n 20n 1 2)
REN1 drive1 en1 1k
XB1 en1 a1 b1 agc1 pd1 int1 sl1 vdd1 0 bias
VM1 a1 d1 0
XL1A d1 d1 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL1B b1 b1 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL1C pd1 pd1 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL1D int1 int1 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL1E sl1 sl1 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
VMAGC1 agc1 r1 0
RAGC1 r1 0 100k

* SUPPLY RAMP, EN TIED HIGH
VSUP2 sup2 0 PWL(0 0 100u {vdd})
RSUP2 sup2 vdd2 1
REN2 vdd2 en2 1k
XB2 en2 a2 b2 agc2 pd2 int2 sl2 vdd2 0 bias
VM2 a2 d2 0
XL2A d2 d2 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2B b2 b2 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2C pd2 pd2 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2D int2 int2 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2E sl2 sl2 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
VMAGC2 agc2 r2 0
RAGC2 r2 0 100k

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(en1) v(vdd2) i(VM1) i(VM2) i(VMAGC1) i(VMAGC2)
tran 10n 140u 0 50n

* A current below 0.5 uA means the cell stayed in its zero-current state.
* The crossing times are preset to a failing value, because a meas that
* finds nothing leaves them untouched.
let floor = 0.5e-6
let failed = 999

* CASE 1
meas tran vfinal find v(vdd2) at=139u
meas tran off1 find i(VM1) at=0.9u
meas tran final1 find i(VM1) at=139u
meas tran agc1 find i(VMAGC1) at=139u
let edge1 = -1
let t1 = -1
meas tran edge1 when v(en1)=$&vfinal/2 rise=1
let level1 = 0.9*final1
meas tran t1 when i(VM1)=$&level1 rise=last
let start_us = failed
if (final1 > floor) & (edge1 > 0) & (t1 > 0)
  let start_us = (t1 - edge1)*1e6
end
let ib1_ua = final1*1e6
let ibagc_ua = agc1*1e6
let ib1_off_ua = off1*1e6
print start_us
print ib1_ua
print ibagc_ua
print ib1_off_ua

* CASE 2
meas tran final2 find i(VM2) at=139u
meas tran agc2 find i(VMAGC2) at=139u
let ramp2 = -1
let t2 = -1
let level95 = 0.95*vfinal
meas tran ramp2 when v(vdd2)=$&level95 rise=1
let level2 = 0.9*final2
meas tran t2 when i(VM2)=$&level2 rise=last
let start_us = failed
if (final2 > floor) & (ramp2 > 0) & (t2 > 0)
  let start_us = (t2 - ramp2)*1e6
  if start_us < 0
    let start_us = 0
  end
end
let ib1_ua = final2*1e6
let ibagc_ua = agc2*1e6
print start_us
print ib1_ua
print ibagc_ua
.endc
.end
