AGC reach at full steering: net negative conductance of the core against Gm1
.include ../spice/osc_core.sp

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcmi 0 0.8
Rcm vcmi vcm 10k
Vamp vampi 0 0.925
Ramp vampi vamp 10k
Ven eni 0 {vdd}
Ren eni en 1k
Vhi hi 0 {vdd}
Vlo lo 0 0

* BIAS AT FULL STEERING
* The whole of ibagc goes to the gm4 pair and igm3 is held at vss. This is the end stop
* of the steering pair in agc_integrator, without its drop, which the igm4 diodes do not see.
Xbias en ib1 ib2 ibagc ibpd ibint ibsl vdd 0 bias
Vmig4 ibagc igm4 0
XLint ibint ibint 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CORE AT CODE 64 WITH ITS NEXT STAGES
Xcore n1p n1n n2p n2n vcm lo lo lo lo lo lo hi ib1 ib2 0 igm4 en vdd 0 osc_core
Clp n2p 0 0.5p
Cln n2n 0 0.5p
Xpd n2p n2n vcm vamp pk rep rel rdypd ibpd en vdd 0 peak_detector
Cpk pk 0 70f
Crep rep 0 70f
Crel rel 0 70f
Xsl n1p n1n osc ibsl vdd 0 slicer
Cosc osc 0 20f

* DIFFERENTIAL INJECTION INTO N2
Iinp 0 n2p dc 0 ac 1
Iinn n2n 0 dc 0 ac 1

* GM1 AND GM4 REPLICAS
* A second bias cell feeds one ota and a pair of ota_agc cells with their outputs held
* at vcm, so that Gm1 and Gm4 are read at the same currents and corner as in the core.
Xbias2 en ib1r ib2r ibagcr ibpdr ibintr ibslr vdd 0 bias
XLr2 ib2r ib2r 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLpdr ibpdr ibpdr 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLintr ibintr ibintr 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLslr ibslr ibslr 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vgp gp vcmi dc 0 ac 0.5
Vgn gn vcmi dc 0 ac 0.5 180
Rgp gp gip 10k
Rgn gn gin 10k
Vop rop vcmi 0
Von ron vcmi 0
Xgm1r gip gin rop ron ib1r vcm hi lo vdd 0 ota
Vqp qp vcmi dc 0 ac 0.5
Vqn qn vcmi dc 0 ac 0.5 180
Rqp qp qip 1k
Rqn qn qin 1k
Vap rap vcmi 0
Van ran vcmi 0
Xgm4ra qip qin rap ran ibagcr hi lo vdd 0 ota_agc
Xgm4rb qip qin rap ran ibagcr hi lo vdd 0 ota_agc

.options method=gear reltol=1e-4

.control
set num_threads=1
op
let igm4_ua = i(vmig4)*1e6
print igm4_ua

* At the frequency where the admittance on n2 is real, the n1 integrator reflects
* its own loss onto n2 scaled by C2/C1, which is one with the balance caps. Re(Y) there
* is Gm3 + Gloss2 + Gloss1 - Gm4, the whole damping of the characteristic equation.
ac lin 3801 100k 2meg
let yhalf = 2/(v(n2p) - v(n2n))
let yim = imag(yhalf)
let yre = real(yhalf)
let gm1 = mag((i(vop) - i(von))/(v(gip) - v(gin)))
let gm4 = real((i(vap) - i(van))/(v(qip) - v(qin)))
meas ac fres when yim=0 cross=1
meas ac gnet find yre at=fres
meas ac gm1_at find gm1 at=fres
meas ac gm4_at find gm4 at=fres

* 3 sigma of reach_pct over 30 mismatch samples at tt is 1.0% of Gm1 (sigma 0.33%),
* which covers the gm4 pair, gm1 and the bias cell
let three_sigma_pct = 1.0
let fres_khz = fres/1e3
let gnet_us = gnet*1e6
let gm1_us = gm1_at*1e6
let gm4_us = gm4_at*1e6
let reach_pct = -gnet/gm1_at*100
let reach_margin_pct = reach_pct - 4 - three_sigma_pct

* gm3 carries no current here, so the loss is what Gm4 does not leave in Re(Y). It holds the
* loss of n1 reflected onto n2, the ota outputs and the detector's coupling network on n2.
let gloss_pct = (gm4_at + gnet)/gm1_at*100
print fres_khz gnet_us gm1_us gm4_us
print gloss_pct
print reach_pct
print reach_margin_pct
.endc
.end
