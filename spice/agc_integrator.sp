* AGC integrator with zero resistor, ripple pole, start clamp and the steering pair for gm3 and gm4
.subckt agc_integrator pk rep ibagc igm3 igm4 ibias en vdd vss

* REFERENCES
* vref biases the steering pair; the ibias pin sits I*Rx above it, and the clamp holds vctl there,
* which sets the start value of the steering
XRx ibias vref vss rppd w=1u l=15u b=0
XMref vref vref vss vss sg13_lv_nmos w=10u l=4u ng=1 as=1.7p ad=1.7p ps=20.68u pd=20.68u

* INTEGRATOR TAIL
* 1/20 of the reference, about 125 nA; a larger tail current made the AGC loop ring
XMtn ptd vref vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd ptd ptd vdd vdd sg13_lv_pmos w=2u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpt ts ptd vdd vdd sg13_lv_pmos w=2u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INTEGRATOR PAIR
* pk is the inverting input: a large amplitude lowers vctl and moves current from gm4 to gm3
XMi1 d1 rep ts vdd sg13_lv_pmos w=10u l=10u ng=1 as=1.7p ad=1.7p ps=20.68u pd=20.68u
XMi2 vctl pk ts vdd sg13_lv_pmos w=10u l=10u ng=1 as=1.7p ad=1.7p ps=20.68u pd=20.68u
XMl1 d1 d1 vss vss sg13_lv_nmos w=4u l=10u ng=1 as=0.68p ad=0.68p ps=8.68u pd=8.68u
XMl2 vctl d1 vss vss sg13_lv_nmos w=4u l=10u ng=1 as=0.68p ad=0.68p ps=8.68u pd=8.68u

* LOOP FILTER
XRz vctl vz vss rhigh w=0.5u l=160u b=0
XCint vz vss cap_cmim w=115u l=115u
XCr vctl vss cap_cmim w=36.5u l=36.5u

* STEERING PAIR
* bulk tied to the common source to keep the source low at 1.08 V
XMs3 igm3 vctl ibagc ibagc sg13_lv_pmos w=40u l=1u ng=4 as=3.4p ad=5.1p ps=43.4u pd=45.1u
XMs4 igm4 vref ibagc ibagc sg13_lv_pmos w=40u l=1u ng=4 as=3.4p ad=5.1p ps=43.4u pd=45.1u

* RELEASE COMPARATOR
* pk above rep for the first time ends the clamp
XMcn cpd vref vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcpd cpd cpd vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=0.68p ad=0.68p ps=8.68u pd=8.68u
XMct cts cpd vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=0.68p ad=0.68p ps=8.68u pd=8.68u
XMc1 cd1 pk cts vdd sg13_lv_pmos w=4u l=1u ng=1 as=0.68p ad=0.68p ps=8.68u pd=8.68u
XMc2 cout rep cts vdd sg13_lv_pmos w=4u l=1u ng=1 as=0.68p ad=0.68p ps=8.68u pd=8.68u
XMcl1 cd1 cd1 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcl2 cout cd1 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* second stage against half the tail current, so a few mV of pk above rep reach logic levels
XMg2n coutb cout vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg2p coutb cpd vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* weak pull-up holds coutb high until the comparator is biased, so the clamp cannot release
* while the bias is still starting after en
XMpu coutb vss vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* CLAMP LATCH
* q high holds the clamp; en low sets it and the capacitors set it at power-up
XMi2p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* release = nor(coutb, enb)
XMr1p rx coutb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr2p rel enb rx vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr1n rel coutb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr2n rel enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* q = nor(rel, qb)
XMq1p qx rel vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMq2p q qb qx vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMq1n q rel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq2n q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* qb = nor(enb, q)
XMb1p bx enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb2p qb q bx vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb1n qb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb2n qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCq q vdd cap_cmim w=5u l=5u
XCqb qb vss cap_cmim w=5u l=5u

* CLAMP SWITCHES
* L=0.5u keeps the off leakage into the 20 pF node small at 105 C
XMsw1 vctl q ibias vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsw2 vz q ibias vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends agc_integrator
