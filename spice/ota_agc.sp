* gm3 and gm4 cell: rppd-degenerated NMOS pair with PTAT input shift, split PMOS loads, resistive-sense CMFB
.subckt ota_agc inp inn outp outn ibias vcm vdd vss

* BIAS MIRROR
* 2.5 uA in at balance, 0 to 5 uA as the AGC steers it; L=4u for output resistance and matching
XMdiode ibias ibias vss vss sg13_lv_nmos w=8u l=4u ng=1 as=1.36p ad=1.36p ps=16.68u pd=16.68u
XMtailp sp ibias vss vss sg13_lv_nmos w=16u l=4u ng=2 as=1.52p ad=2.72p ps=17.52u pd=19.04u   ; 5 uA per side at balance
XMtailn sn ibias vss vss sg13_lv_nmos w=16u l=4u ng=2 as=1.52p ad=2.72p ps=17.52u pd=19.04u
XMtailcm tcm ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 as=0.68p ad=0.68p ps=8.68u pd=8.68u   ; 1.25 uA CMFB tail
XMref pb ibias vss vss sg13_lv_nmos w=8u l=4u ng=1 as=1.36p ad=1.36p ps=16.68u pd=16.68u
XMshiftp gp ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 as=0.68p ad=0.68p ps=8.68u pd=8.68u   ; 1.25 uA through each shift resistor
XMshiftn gn ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 as=0.68p ad=0.68p ps=8.68u pd=8.68u

* INPUT SHIFT
* 120k rppd drops 0.15 V; with the constant-gm current the drop is PTAT and keeps gm4's drain
* in saturation at the antiphase peak
XRshiftp inp gp vss rppd w=0.5u l=233u b=0
XRshiftn inn gn vss rppd w=0.5u l=233u b=0

* INPUT PAIR
XMinp outn gp sp vss sg13_lv_nmos w=10u l=1u ng=1 as=1.7p ad=1.7p ps=20.68u pd=20.68u
XMinn outp gn sn vss sg13_lv_nmos w=10u l=1u ng=1 as=1.7p ad=1.7p ps=20.68u pd=20.68u

* DEGENERATION
* 2 x 90k keeps each cell linear to a few tenths of its tail current at 125 mV per side, so
* the harmonics of gm3 and gm4 stay small while their difference cancels the losses near balance
XRdega sp smid vss rppd w=1u l=350u b=0
XRdegb smid sn vss rppd w=1u l=350u b=0

* LOADS
* fixed part carries the tail and the shift current (6.25 uA in all with the CMFB part)
XMpb pb pb vdd vdd sg13_lv_pmos w=48u l=4u ng=4 as=12.24p ad=8.16p ps=74.0u pd=49.4u
XMloadp outp pb vdd vdd sg13_lv_pmos w=96u l=4u ng=8 as=20.4p ad=16.32p ps=123.4u pd=98.7u
XMloadn outn pb vdd vdd sg13_lv_pmos w=96u l=4u ng=8 as=20.4p ad=16.32p ps=123.4u pd=98.7u
XMcmp outp pg vdd vdd sg13_lv_pmos w=24u l=4u ng=2 as=8.16p ad=4.08p ps=49.4u pd=24.7u
XMcmn outn pg vdd vdd sg13_lv_pmos w=24u l=4u ng=2 as=8.16p ad=4.08p ps=49.4u pd=24.7u

* CMFB
XRsensep outp cm vss rhigh w=0.5u l=1460u b=0
XRsensen outn cm vss rhigh w=0.5u l=1460u b=0
XMcmsense vdd cm tcm vss sg13_lv_nmos w=10u l=1u ng=1 as=1.7p ad=1.7p ps=20.68u pd=20.68u
XMcmref pg vcm tcm vss sg13_lv_nmos w=10u l=1u ng=1 as=1.7p ad=1.7p ps=20.68u pd=20.68u
XMpg pg pg vdd vdd sg13_lv_pmos w=12u l=4u ng=2 as=4.08p ad=2.04p ps=25.4u pd=12.7u
.ends ota_agc
