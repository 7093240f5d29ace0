* gm3 and gm4 cell: rppd-degenerated NMOS pair with PTAT input shift, loads mirrored from its own tail
.subckt ota_agc inp inn outp outn ibias en enb vdd vss

* BIAS MIRROR
* 2.5 uA in at balance, 0 to 5 uA as the AGC steers it; L=4u for output resistance and matching
XMdiode ibias ibias vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtailp sp ibias vss vss sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u   ; 5 uA per side at balance
XMtailn sn ibias vss vss sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMshiftp gp ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 1.25 uA through each shift resistor
XMshiftn gn ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Load reference in two halves, each cascoded by a copy of an input device at its current
* density, so their drains sit where the tails' drains sit and the signal on gp and gn cancels
XMrefa pra ibias vss vss sg13_lv_nmos w=9.5u l=4u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u   ; 5% under the tail side plus shift, which DIBL at the tails' drains takes back
XMrefb prb ibias vss vss sg13_lv_nmos w=9.5u l=4u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u
XMrca pb gp pra vss sg13_lv_nmos w=6.25u l=1u ng=1 as=2.125p ad=2.125p ps=13.18u pd=13.18u
XMrcb pb gn prb vss sg13_lv_nmos w=6.25u l=1u ng=1 as=2.125p ad=2.125p ps=13.18u pd=13.18u

* INPUT SHIFT
* 120k rppd drops 0.15 V; with the constant-gm current the drop is PTAT and keeps gm4's drain
* in saturation at the antiphase peak. The shift current is drawn from the driving node.
XRshiftp inp gp vss rppd w=0.5u l=233u b=0
XRshiftn inn gn vss rppd w=0.5u l=233u b=0

* INPUT PAIR
XMinp outn gp sp vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMinn outp gn sn vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* DEGENERATION
* 2 x 90k keeps each cell linear to a few tenths of its tail current at 125 mV per side
XRdega sp smid vss rppd w=1u l=350u b=0
XRdegb smid sn vss rppd w=1u l=350u b=0

* LOADS
* No common-mode loop of its own. Each load carries what its side of the cell takes from n2,
* the input device's current and the shift current, so gm2's loop alone sets n2's common mode.
XMpb pb pb vdd vdd sg13_lv_pmos w=120u l=4u ng=8 as=27.3p ad=22.8p ps=153.64u pd=123.04u
XMloadp outp pb vdd vdd sg13_lv_pmos w=120u l=4u ng=8 as=27.3p ad=22.8p ps=153.64u pd=123.04u
XMloadn outn pb vdd vdd sg13_lv_pmos w=120u l=4u ng=8 as=27.3p ad=22.8p ps=153.64u pd=123.04u

* POWER-DOWN
* pra and prb are lifted to vdd, not grounded. Grounded, they let the cascodes pull pb down as
* soon as n2 rose, and at ff_hot the operating point with en low latched with n2 at 1.05 V
* and 1.8 mA through the loads.
XMoffibias ibias enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; minimum L leaks least, about 1 nA at ff_hot
XMoffsp sp enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMoffsn sn enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMoffpra pra en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoffprb prb en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoffpb pb en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ota_agc
