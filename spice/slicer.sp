.subckt slicer inp inn out ibias vdd vss

* BIAS
XMB ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same W/L as the other bias consumers
XMT tail ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1:1, 2.5 uA tail

* INPUT PAIR
XM1 a inp tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 um2 for offset, input below 30 fF
XM2 b inn tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* LATCHING LOAD
XM3 a a vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for matching
XM4 b b vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3X a b vdd vdd sg13_lv_pmos w=3.3u l=2u ng=1 as=1.122p ad=1.122p ps=7.28u pd=7.28u $ 1.65 x the diode gives about 10 mV hysteresis
XM4X b a vdd vdd sg13_lv_pmos w=3.3u l=2u ng=1 as=1.122p ad=1.122p ps=7.28u pd=7.28u

* SINGLE-ENDED STAGE
XM6 c b vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the diode, at most 1.25 uA
XM7 y a vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8 c c vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9 y c vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NO-BIAS CLAMP
* Without ibias current the stage above has no current either and y floats.
* nob then rises and pulls y low, so out is low and no inverter conducts.
XMPU nob vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, about 0.3 uA
XMDET nob ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ outweighs the pull-up at every corner
XMF y nob vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT BUFFER
XI1P z y vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic sizes
XI1N z y vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI2P out z vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives the logic input and wiring
XI2N out z vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends slicer
