* gm1 and gm2 integrator OTA: rppd-degenerated NMOS pair, split PMOS loads, resistive-sense CMFB
.subckt ota inp inn outp outn ibias vcm en enb vdd vss

* BIAS MIRROR
* 2.5 uA in; L=4u because the tails' output resistance sits in parallel with the degeneration
XMdiode ibias ibias vss vss sg13_lv_nmos w=8u l=4u ng=1 as=1.36p ad=1.36p ps=16.68u pd=16.68u
XMtailp sp ibias vss vss sg13_lv_nmos w=40u l=4u ng=4 as=3.4p ad=5.1p ps=43.4u pd=45.1u   ; 12.5 uA, sigma(Vos) share under 1 mV
XMtailn sn ibias vss vss sg13_lv_nmos w=40u l=4u ng=4 as=3.4p ad=5.1p ps=43.4u pd=45.1u
XMtailcm tcm ibias vss vss sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; 5 uA CMFB tail
XMref pr ibias vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u      ; 2.5 uA into the fixed-load diode
* The cascode copies the input device at its current density with its gate on vcm, so XMref's
* drain sits where the tails' drains sit. Without it DIBL made the fixed loads 9% strong and the
* common mode sat 20 mV high.
XMrc pb vcm pr vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT PAIR
* W/L near 1 puts Vgs at 0.44 V at tt, 0.41 V at ff_hot and 0.48 V at ss_cold, inside the window
* between the quadrature drain swing (177 mV) and the tail's headroom
XMinp outn inp sp vss sg13_lv_nmos w=5u l=4u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMinn outp inn sn vss sg13_lv_nmos w=5u l=4u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u

* DEGENERATION
* two 30k halves with the inputs' 1/gm set Gm to 25 uS; w=1u as in the bias cell so that Gm
* tracks 1/R_rppd
XRdega sp smid vss rppd w=1u l=115u b=0
XRdegb smid sn vss rppd w=1u l=115u b=0

* LOADS
* fixed part 7.9 uA from the pb diode and CMFB part 5 uA. The common-mode error is the CMFB
* part's share of any mirror error times nUt, so a large CMFB share keeps each node within 10 mV
XMpb pb pb vdd vdd sg13_lv_pmos w=48u l=4u ng=4 as=12.24p ad=8.16p ps=74.0u pd=49.4u
XMloadp outp pb vdd vdd sg13_lv_pmos w=151.2u l=4u ng=12 as=32.508p ad=28.728p ps=181.56u pd=155.76u  ; L=4u for output resistance, Vdsat under 0.12 V
XMloadn outn pb vdd vdd sg13_lv_pmos w=151.2u l=4u ng=12 as=32.508p ad=28.728p ps=181.56u pd=155.76u
XMcmp outp pg vdd vdd sg13_lv_pmos w=48u l=4u ng=4 as=12.24p ad=8.16p ps=74.0u pd=49.4u
XMcmn outn pg vdd vdd sg13_lv_pmos w=48u l=4u ng=4 as=12.24p ad=8.16p ps=74.0u pd=49.4u

* CMFB
* 4.7M per side costs 0.2 uS of loss per side; vcm side drives the pg diode, so a high CM lifts pg
XRsensep outp cm vss rhigh w=0.5u l=1460u b=0
XRsensen outn cm vss rhigh w=0.5u l=1460u b=0
* 0.1 pF across each sense resistor cancels the pole of the sense node, 30 deg of CM margin gained
XCsensep outp cm cap_cmim w=8.2u l=8.2u
XCsensen outn cm cap_cmim w=8.2u l=8.2u
XMcmsense px cm tcm vss sg13_lv_nmos w=10u l=1u ng=1 as=1.7p ad=1.7p ps=20.68u pd=20.68u
XMcmref pg vcm tcm vss sg13_lv_nmos w=10u l=1u ng=1 as=1.7p ad=1.7p ps=20.68u pd=20.68u
XMpg pg pg vdd vdd sg13_lv_pmos w=24u l=4u ng=2 as=8.16p ad=4.08p ps=49.4u pd=24.7u
XMpx px px vdd vdd sg13_lv_pmos w=24u l=4u ng=2 as=8.16p ad=4.08p ps=49.4u pd=24.7u   ; same drain voltage for both sense devices

* POWER-DOWN
* tcm and pr are lifted to vdd, not grounded: XMcmref and XMrc have their gates on vcm, and
* with a grounded source they would draw current from the PMOS gates held at vdd.
XMoffibias ibias enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; minimum L has the higher threshold, about 1 nA at ff_hot
XMoffsp sp enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMoffsn sn enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMoffpb pb en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; L=1u, about 0.2 nA at ff_hot
XMoffpg pg en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoffpx px en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMofftcm tcm en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoffpr pr en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ota
