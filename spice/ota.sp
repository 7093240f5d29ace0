* gm1 and gm2 integrator OTA: rppd-degenerated NMOS pair, split PMOS loads, resistive-sense CMFB
.subckt ota inp inn outp outn ibias vcm vdd vss

* BIAS MIRROR
* 2.5 uA in; L=4u because the tails' output resistance sits in parallel with the degeneration
XMdiode ibias ibias vss vss sg13_lv_nmos w=8u l=4u ng=1 as=1.36p ad=1.36p ps=16.68u pd=16.68u
XMtailp sp ibias vss vss sg13_lv_nmos w=40u l=4u ng=4 as=3.4p ad=5.1p ps=43.4u pd=45.1u   ; 12.5 uA, sigma(Vos) share under 1 mV
XMtailn sn ibias vss vss sg13_lv_nmos w=40u l=4u ng=4 as=3.4p ad=5.1p ps=43.4u pd=45.1u
XMtailcm tcm ibias vss vss sg13_lv_nmos w=8u l=4u ng=1 as=1.36p ad=1.36p ps=16.68u pd=16.68u  ; 2.5 uA CMFB tail
XMref pb ibias vss vss sg13_lv_nmos w=8u l=4u ng=1 as=1.36p ad=1.36p ps=16.68u pd=16.68u      ; 2.5 uA into the fixed-load diode

* INPUT PAIR
* long devices in moderate inversion keep saturation with the drain 177 mV below the gate
XMinp outn inp sp vss sg13_lv_nmos w=40u l=2u ng=4 as=3.4p ad=5.1p ps=43.4u pd=45.1u
XMinn outp inn sn vss sg13_lv_nmos w=40u l=2u ng=4 as=3.4p ad=5.1p ps=43.4u pd=45.1u

* DEGENERATION
* two 39k halves set Gm to 25 uS; w=1u as in the bias cell so that Gm tracks 1/R_rppd
XRdega sp smid vss rppd w=1u l=150u b=0
XRdegb smid sn vss rppd w=1u l=150u b=0

* LOADS
* fixed part 10 uA from the pb diode; the CMFB part 2.5 uA keeps the CM loop well below the pg pole
XMpb pb pb vdd vdd sg13_lv_pmos w=48u l=4u ng=4 as=12.24p ad=8.16p ps=74.0u pd=49.4u
XMloadp outp pb vdd vdd sg13_lv_pmos w=192u l=4u ng=16 as=36.72p ad=32.64p ps=222.1u pd=197.4u  ; L=4u for output resistance, Vdsat under 0.12 V
XMloadn outn pb vdd vdd sg13_lv_pmos w=192u l=4u ng=16 as=36.72p ad=32.64p ps=222.1u pd=197.4u
XMcmp outp pg vdd vdd sg13_lv_pmos w=48u l=4u ng=4 as=12.24p ad=8.16p ps=74.0u pd=49.4u
XMcmn outn pg vdd vdd sg13_lv_pmos w=48u l=4u ng=4 as=12.24p ad=8.16p ps=74.0u pd=49.4u

* CMFB
* 4.7M per side costs 0.2 uS of loss per side; vcm side drives the pg diode, so a high CM lifts pg
XRsensep outp cm vss rhigh w=0.5u l=1460u b=0
XRsensen outn cm vss rhigh w=0.5u l=1460u b=0
* 0.1 pF across each sense resistor cancels the pole of the sense node, 30 deg of CM margin gained
XCsensep outp cm cap_cmim w=8.2u l=8.2u
XCsensen outn cm cap_cmim w=8.2u l=8.2u
XMcmsense vdd cm tcm vss sg13_lv_nmos w=10u l=1u ng=1 as=1.7p ad=1.7p ps=20.68u pd=20.68u
XMcmref pg vcm tcm vss sg13_lv_nmos w=10u l=1u ng=1 as=1.7p ad=1.7p ps=20.68u pd=20.68u
XMpg pg pg vdd vdd sg13_lv_pmos w=24u l=4u ng=2 as=8.16p ad=4.08p ps=49.4u pd=24.7u
.ends ota
