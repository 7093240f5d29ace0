peak detector reading with a 20 mV differential DC level on its input

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven eni 0 {vdd}
Ren eni en 1k
Vcm vcmi 0 0.8
Vamp vampi 0 0.925

* 250 MV WITHOUT OFFSET
VPA pas 0 SIN(0.8 0.125 500k 0 0 0)
VNA nas 0 SIN(0.8 -0.125 500k 0 0 0)
RPA pas pa 1k
RNA nas na 1k
RCMA vcmi vcma 10k
RAMPA vampi vampa 10k
XBIASA en ib1a ib2a agca ibpda inta sla vdd 0 bias
XL1A ib1a ib1a 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2A ib2a ib2a 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLAA agca agca 0 0 sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLIA inta inta 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLSA sla sla 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XA pa na vcma vampa pka repa rela ibpda en vdd 0 peak_detector
* integrator and release comparator gates with the wire between the blocks
CPKA pka 0 70f
CREPA repa 0 70f
CRELA rela 0 70f

* 250 MV WITH OUTP 10 MV UP AND OUTN 10 MV DOWN
VPB pbs 0 SIN(0.81 0.125 500k 0 0 0)
VNB nbs 0 SIN(0.79 -0.125 500k 0 0 0)
RPB pbs pb 1k
RNB nbs nb 1k
RCMB vcmi vcmb 10k
RAMPB vampi vampb 10k
XBIASB en ib1b ib2b agcb ibpdb intb slb vdd 0 bias
XL1B ib1b ib1b 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2B ib2b ib2b 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLAB agcb agcb 0 0 sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLIB intb intb 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLSB slb slb 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB pb nb vcmb vampb pkb repb relb ibpdb en vdd 0 peak_detector
CPKB pkb 0 70f
CREPB repb 0 70f
CRELB relb 0 70f

* 260 MV WITHOUT OFFSET
* sets the slope that turns a shift of pk into amplitude
VPC pcs 0 SIN(0.8 0.13 500k 0 0 0)
VNC ncs 0 SIN(0.8 -0.13 500k 0 0 0)
RPC pcs pc 1k
RNC ncs nc 1k
RCMC vcmi vcmc 10k
RAMPC vampi vampc 10k
XBIASC en ib1c ib2c agcc ibpdc intc slc vdd 0 bias
XL1C ib1c ib1c 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2C ib2c ib2c 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLAC agcc agcc 0 0 sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLIC intc intc 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLSC slc slc 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XC pc nc vcmc vampc pkc repc relc ibpdc en vdd 0 peak_detector
CPKC pkc 0 70f
CREPC repc 0 70f
CRELC relc 0 70f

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
