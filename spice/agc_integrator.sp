* AGC integrator with NMOS inputs, start boost and preset, and the steering pair for gm3 and gm4
.subckt agc_integrator pk rep rel rdy ibagc igm3 igm4 ibias en vdd vss

* REFERENCE
XMref ibias ibias vss vss sg13_lv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* INTEGRATOR
* NMOS pair on pk and rep keeps about 0.15 V on its tail at ss_cold and 1.08 V. The tail is
* 1/20 of the reference, about 125 nA, and is switched off while q holds the preset. pk is
* the inverting input: a large amplitude lowers vctl and moves current from gm4 to gm3.
XMtail tx ibias vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMtsw ts qb tx vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi1 d1 rep ts vss sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; 100 um2 for the offset budget
XMi2 vctl pk ts vss sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMl1 d1 d1 vdd vdd sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMl2 vctl d1 vdd vdd sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* LOOP FILTER
XRz vctl vz vss rhigh w=0.5u l=160u b=0
XCint vz vss cap_cmim w=115u l=115u
XCr vctl vss cap_cmim w=36.5u l=36.5u

* PRESET
* vpre is the Vsg of the loads at their balance current density, the steering reference.
* vset carries twice that density and sits about 40 mV lower, where vctl settles at tt with
* the amplitude small or large alike; vctl and vz are held there until release.
XMpn vpre ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpp vpre vpre vdd vdd sg13_lv_pmos w=16u l=10u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMsn vset ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsp vset vset vsets vdd sg13_lv_pmos w=16u l=10u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMsw1 vctl qb vset vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsw2 vz qb vset vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* vset can only sink 500 nA, so the filter is emptied while en is low and the diode lifts it
* to vset within a few microseconds once the bias is up. Each clear switch is a stack of two
* long devices, because a single 1u/0.5u switch leaked 22 nA at ff_hot, a third of the
* integrator's output current, and held pk 19 mV under rep.
XMclr1 vctl enb cx1 vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMclr1s cx1 enb vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMclr2 vz enb cx2 vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMclr2s cx2 enb vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LEVEL SHIFT
* matched followers take vctl and vpre down by one Vgs, so the steering pair's common source
* stays 0.2 V under vdd at 1.08 V
XMf3 vdd vctl g3 vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf3s g3 ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf4 vdd vpre g4 vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf4s g4 ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* STEERING PAIR
* bulk tied to the common source to keep the source low at 1.08 V
XMs3 igm3 g3 ibagc ibagc sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMs4 igm4 g4 ibagc ibagc sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* RELEASE COMPARATOR
* pk above rel for the first time ends the start; NMOS inputs for the same headroom as the pair
XMcn cpd ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcpd cpd cpd vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMct cts ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc1 cd1 pk cts vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMc2 cout rel cts vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcl1 cd1 cd1 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcl2 cout cd1 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cout swings between the tail (about pk - Vgs) and vdd, so the second stage is a PMOS against
* a 500 nA sink: coutb falls once pk is a few mV above rel. Its gate drive at cout's low level
* is only 0.4 V at 1 V of supply, where a 1 uA sink won at ff_hot and released the start during
* a supply ramp.
XMg2p coutb cout vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMg2n coutb ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* POWER-DOWN
* While en is low the comparator's outputs and the zero-current diodes vpre, cpd and cd1 were held
* only by leakage, under gmin at ss_cold, so the macro's operating point needed ngspice's
* transient fallback.
XMpdc cout en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; to vdd, as grounding cout drew 35 uA through the input pair
XMpdb coutb en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpdv vpre en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; about 0.2 nA off at ff_hot
XMpdp cpd en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpdd cd1 en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The preset switches stay on while en is low and join vset to the cleared filter, so the vset
* diode is opened at its source and vset is grounded. Before, it drew 4 uA at tt.
XMpds vsets enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; at vdd for full drive, it drops 0.1 to 0.3 mV
XMpdg vset enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* d1 is lifted so that the loads stay off. tx is grounded, because with d1 lifted and tx free
* the operating point at ss_cold needed the transient fallback.
XMpdl d1 en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpdx tx enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* START LATCH
* q high holds the preset and the boost. hold sets it while en is low and until the detector is
* ready, which is also what keeps it set through a slow supply ramp with en high.
XMi2p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* hold = nand(en, rdy)
XMh1p hold en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMh2p hold rdy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMh1n hold en hx vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMh2n hx rdy vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* release = nor(coutb and late, hold)
XMr1p rx coutb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr3p rx late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr2p release hold rx vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr1n release coutb rn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr3n rn late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr2n release hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* q = nor(release, qb)
XMq1p qx release vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMq2p q qb qx vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMq1n q release vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq2n q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* qb = nor(hold, q)
XMb1p bx hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb2p qb q bx vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb1n qb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb2n qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WATCHDOG
* late falls about 540 us after the detector is ready at tt, 300 us at ff and 105 C and 1.3 ms
* at ss and -40 C, three times the slowest normal release or more, and ends only a start that
* pk has not ended by reaching rel. The startup bench counts such a start as failed. A 110 us
* timeout here once decided the start wherever the losses were high and handed a small envelope
* to the integrator, which then wound up and overshot by 25%.
XMtop tmo cpd vdd vdd sg13_lv_pmos w=1u l=50u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 5 nA
XCtmo tmo vss cap_cmim w=57.7u l=57.7u
XMtor tmo hold tox vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMtors tox hold vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMtip late tmo vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; long, to limit the crowbar current while tmo ramps
XMtin late tmo vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* START BOOST
* 875 nA more in gm4's follower while q is high shifts the steering toward gm4. The start
* conductance x is then 9.5 to 10.7% of Gm1 at the three corners, inside the model's window
* (4% up to 15%, where its sweep stops), with overshoot and settling well inside their limits.
* Over the box it runs from 1.0% (ff, 1.08 V, 105 C) to 14.5% (ss, 1.32 V, -40 C); 1.5 uA lifted
* the low end to 5.9% but overshot 22.7% at tt. The shift goes at once when q falls.
XMbs boostx ibias vss vss sg13_lv_nmos w=3.5u l=4u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMbsw g4 q boostx vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends agc_integrator
