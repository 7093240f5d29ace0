Start conductance x: net negative conductance on n2 with the start latch held, against Gm1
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

* MACRO WITH THE START LATCH HELD
* The blocks of maaratone, wired as there, except that the integrator reads rdy low, so its
* start latch stays set and holds the preset and the boost. The detector runs on its own rdy,
* so its coupling network loads n2 as it does after ready.
Xbias en ib1 ib2 ibagc ibpd ibint ibsl vdd 0 bias
Xcore n1p n1n n2p n2n vcm lo lo lo lo lo lo hi ib1 ib2 igm3 igm4 en vdd 0 osc_core
Xpd n2p n2n vcm vamp pk rep rel rdypd ibpd en vdd 0 peak_detector
Xagc pk rep rel lo ibagc igm3 igm4 ibint en vdd 0 agc_integrator
Xsl n1p n1n osc ibsl vdd 0 slicer
Clp n2p 0 0.5p
Cln n2n 0 0.5p
Cpk pk 0 20f
Crep rep 0 20f
Crel rel 0 20f
Cosc osc 0 20f

* DIFFERENTIAL INJECTION INTO N2
Iinp 0 n2p dc 0 ac 1
Iinn n2n 0 dc 0 ac 1

* GM1 REPLICA
* A second bias cell feeds one ota with its outputs held at vcm, so that Gm1 is read at the
* same current and corner as in the core.
Xbias2 en ib1r ib2r ibagcr ibpdr ibintr ibslr vdd 0 bias
XLr2 ib2r ib2r 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLagcr ibagcr ibagcr 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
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

.control
set num_threads=1
op
let q_v = v(xagc.q)
print q_v

* At the frequency where the admittance on n2 is real, Re(Y) is Gm3 - Gm4 plus the losses of
* both nodes, n1's reflected onto n2 through the balanced capacitances.
ac lin 3801 100k 2meg
let yhalf = 2/(v(n2p) - v(n2n))
let yim = imag(yhalf)
let yre = real(yhalf)
let gm1 = mag((i(vop) - i(von))/(v(gip) - v(gin)))
meas ac fres when yim=0 cross=1
meas ac gnet find yre at=fres
meas ac gm1_at find gm1 at=fres
let fres_khz = fres/1e3
let x_pct = -gnet/gm1_at*100
let growth_pct = (exp(pi*x_pct/100) - 1)*100
print fres_khz
print x_pct
print growth_pct
.endc
.end
