.subckt bias en ib1 ib2 ibagc ibpd ibint ibsl vdd vss

* ENABLE
XMENP enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic inverter
XMENN enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic inverter
XMOFFP pbias en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ shuts every PMOS output while en is low
XMOFFN nbias enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ grounds the NMOS gates while en is low

* CORE
* The cell runs in moderate inversion (gm/Id about 17 /V at tt). The gm of its
* devices, and of every device biased from it, goes as 1/R_rppd, while the
* current rises with temperature much like Ut/R.
* XM1C and XMC2 hold the drain of the K branch at the diode voltage. Without
* them that drain follows vdd and the current moves 10% over the supply range.
XM1 nbias nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same W/L as the consumer diodes
XM1C vc vc nbias vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sets vc so that nd sits at nbias
XM2A nd nbias ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ K = 4, four copies of XM1
XM2B nd nbias ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2C nd nbias ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2D nd nbias ns vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC2 pbias vc nd vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XM1C
XM3 vc pbias vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same unit as the outputs
XM4 pbias pbias vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same unit as the outputs

* DEGENERATION
XR1 ns r1 vss rppd w=1u l=22.5u b=0 $ 4 x 5.9 kOhm sets 2.5 uA at tt
XR2 r1 r2 vss rppd w=1u l=22.5u b=0
XR3 r2 r3 vss rppd w=1u l=22.5u b=0
XR4 r3 vss vss rppd w=1u l=22.5u b=0

* START-UP
XMSUP x enb vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, about 0.3 uA
XMSDET x nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirrors the cell current, outweighs the pull-up
XMSOFF x enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds x low while en is low
XMSINJ pbias x vc vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ kicks both branches until nbias rises

* OUTPUTS
XO1 ib1 pbias vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide for saturation at Vsd 0.18 V
XO2 ib2 pbias vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XO3 ibpd pbias vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XO4 ibint pbias vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XO5 ibsl pbias vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XO6A ibagc pbias vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ two units for 5 uA
XO6B ibagc pbias vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* POWER-DOWN
* At zero current the consumers' diodes, the steering pair's source and the inner nodes of the
* core are held only by leakage, which at ss_cold is below gmin.
XMOFFPD ibpd enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum L leaks least, about 1 nA at ff_hot
XMOFFINT ibint enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOFFSL ibsl enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOFFAGC ibagc enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOFFVC vc enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOFFND nd enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends bias
