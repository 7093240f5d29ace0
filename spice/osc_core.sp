* OTA-C quadrature core: two integrators, the damping and negative-conductance pair, two trim arrays
.subckt osc_core n1p n1n n2p n2n vcm b0 b1 b2 b3 b4 b5 b6 ib1 ib2 igm3 igm4 en vdd vss

* ENABLE
XMenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* INTEGRATORS
* gm1 integrates n2 onto n1; gm2 integrates n1 onto n2 with its outputs crossed
Xgm1 n2p n2n n1p n1n ib1 vcm en enb vdd vss ota
Xgm2 n1p n1n n2n n2p ib2 vcm en enb vdd vss ota

* CONDUCTANCE PAIR
* gm3 is wired as a positive conductance on n2, gm4 as a negative one. gm4 is two cells sharing
* igm4, so that the losses are cancelled with gm4 the lighter-biased side: its compression then
* limits the amplitude softly instead of gm3's compression making the start explosive
Xgm3 n2p n2n n2n n2p igm3 en enb vdd vss ota_agc
Xgm4a n2p n2n n2p n2n igm4 en enb vdd vss ota_agc
Xgm4b n2p n2n n2p n2n igm4 en enb vdd vss ota_agc

* POWER-DOWN
* n1 is lifted to vdd while n2 is grounded. With n1 grounded too, the slicer's input pair is
* off and its cross-coupled load floats at zero current, and the operating point at ss_cold
* needed ngspice's transient fallback.
XMoffn1p n1p en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoffn1n n1n en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoffn2p n2p enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMoffn2n n2n enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* TRIM ARRAYS
Xc1 n1p n1n b0 b1 b2 b3 b4 b5 b6 vdd vss trim_array
Xc2 n2p n2n b0 b1 b2 b3 b4 b5 b6 vdd vss trim_array

* BALANCE
* n1 gets the 0.5 pF that the output load adds to n2, so both integrators see the same C
XCbalp n1p vss cap_cmim w=18.2u l=18.2u
XCbaln n1n vss cap_cmim w=18.2u l=18.2u

* WIRE LOADS
* estimated routing of the core nets, 60 fF each side
Cw1p n1p vss 60f
Cw1n n1n vss 60f
Cw2p n2p vss 60f
Cw2n n2n vss 60f
.ends osc_core
