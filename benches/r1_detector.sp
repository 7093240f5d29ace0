peak detector with its replica and release followers on the real bias, at -40, 27 and 105 C

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven eni 0 {vdd}
Ren eni en 1k
Vcm vcmi 0 0.8
Vamp vampi 0 0.925

* 250 MV AT VCM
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
XA pa na vcma vampa pka repa rela rdya ibpda en vdd 0 peak_detector
* integrator and release comparator gates with the wire between the blocks
CPKA pka 0 70f
CREPA repa 0 70f
CRELA rela 0 70f

* 260 MV AT VCM
VPB pbs 0 SIN(0.8 0.13 500k 0 0 0)
VNB nbs 0 SIN(0.8 -0.13 500k 0 0 0)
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
XB pb nb vcmb vampb pkb repb relb rdyb ibpdb en vdd 0 peak_detector
CPKB pkb 0 70f
CREPB repb 0 70f
CRELB relb 0 70f

* 250 MV WITH THE INPUT COMMON MODE 30 MV ABOVE VCM
VPC pcs 0 SIN(0.83 0.125 500k 0 0 0)
VNC ncs 0 SIN(0.83 -0.125 500k 0 0 0)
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
XC pc nc vcmc vampc pkc repc relc rdyc ibpdc en vdd 0 peak_detector
CPKC pkc 0 70f
CREPC repc 0 70f
CRELC relc 0 70f

* 250 MV WITH THE INPUT COMMON MODE 30 MV BELOW VCM
VPD pds 0 SIN(0.77 0.125 500k 0 0 0)
VND nds 0 SIN(0.77 -0.125 500k 0 0 0)
RPD pds pd 1k
RND nds nd 1k
RCMD vcmi vcmd 10k
RAMPD vampi vampd 10k
XBIASD en ib1d ib2d agcd ibpdd intd sld vdd 0 bias
XL1D ib1d ib1d 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2D ib2d ib2d 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLAD agcd agcd 0 0 sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLID intd intd 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLSD sld sld 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD pd nd vcmd vampd pkd repd reld rdyd ibpdd en vdd 0 peak_detector
CPKD pkd 0 70f
CREPD repd 0 70f
CRELD reld 0 70f

* 250 MV WITH OUTP 10 MV UP AND OUTN 10 MV DOWN
VPE pes 0 SIN(0.81 0.125 500k 0 0 0)
VNE nes 0 SIN(0.79 -0.125 500k 0 0 0)
RPE pes pe 1k
RNE nes ne 1k
RCME vcmi vcme 10k
RAMPE vampi vampe 10k
XBIASE en ib1e ib2e agce ibpde inte sle vdd 0 bias
XL1E ib1e ib1e 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2E ib2e ib2e 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLAE agce agce 0 0 sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLIE inte inte 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLSE sle sle 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XE pe ne vcme vampe pke repe rele rdye ibpde en vdd 0 peak_detector
CPKE pke 0 70f
CREPE repe 0 70f
CRELE rele 0 70f
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(pka) v(repa) v(rela) v(pkb) v(pkc) v(pkd) v(pke)

* The corner's own temperature is replaced, so every corner runs the three temperatures.
foreach celsius -40 27 105
  option temp=$celsius
  tran 20n 140u
  echo at $celsius C

  * LAST 20 PERIODS
  meas tran pk_250 avg v(pka) from=100u to=140u
  meas tran rep_250 avg v(repa) from=100u to=140u
  meas tran rel_250 avg v(rela) from=100u to=140u
  meas tran pk_260 avg v(pkb) from=100u to=140u
  meas tran pk_high avg v(pkc) from=100u to=140u
  meas tran pk_low avg v(pkd) from=100u to=140u
  meas tran pk_dc avg v(pke) from=100u to=140u

  * The AGC holds pk at rep, so the offset between them, divided by the slope of pk
  * against the differential amplitude, is the amplitude error that it settles at.
  let slope = (pk_260 - pk_250)/10m
  let pk_minus_rep_mv = 1e3*(pk_250 - rep_250)
  let amp_error_pct = -(pk_250 - rep_250)/slope/250m*100
  let rel_minus_rep_mv = 1e3*(rel_250 - rep_250)
  print slope
  print pk_minus_rep_mv
  print amp_error_pct
  print rel_minus_rep_mv

  * SHIFTS OF THE READING
  let cm_shift_pct = (pk_high - pk_250)/slope/250m*100
  print cm_shift_pct
  let cm_shift_pct = (pk_low - pk_250)/slope/250m*100
  print cm_shift_pct
  let dc_shift_pct = (pk_dc - pk_250)/slope/250m*100
  print dc_shift_pct
end
.endc
.end
