* Averaged full-wave peak detector with matched replica at k times the discharge current
.subckt peak_detector inp inn vamp pk rep ibias en vdd vss

* DISCHARGE CURRENTS
* units of 1u/100u against a 10u/10u diode give about 25 nA each; the replica gets 8 units
* against 2 per side (k = 4). k covers the follower's peak conduction, the mean droop of pk and
* the integrator's systematic offset, and was set from the whole loop at 27 C
XMdiode ibias ibias vss vss sg13_lv_nmos w=10u l=10u ng=1 as=1.7p ad=1.7p ps=20.68u pd=20.68u
XMdp1 hp ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdp2 hp ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdn1 hn ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdn2 hn ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdr1 rep ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdr2 rep ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdr3 rep ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdr4 rep ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdr5 rep ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdr6 rep ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdr7 rep ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdr8 rep ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* FOLLOWERS
* 30 um2 each keeps the follower mismatch in the amplitude budget
XMfp vdd inp hp vss sg13_lv_nmos w=10u l=3u ng=1 as=1.7p ad=1.7p ps=20.68u pd=20.68u
XMfn vdd inn hn vss sg13_lv_nmos w=10u l=3u ng=1 as=1.7p ad=1.7p ps=20.68u pd=20.68u
XMfr vdd vamp rep vss sg13_lv_nmos w=10u l=3u ng=1 as=1.7p ad=1.7p ps=20.68u pd=20.68u

* HOLD CAPACITORS
* 10 pF and 50 nA droop 10 mV a period, fast enough for pk to follow a falling envelope
XChp hp vss cap_cmim w=81.6u l=81.6u
XChn hn vss cap_cmim w=81.6u l=81.6u
XCrep rep vss cap_cmim w=36.5u l=36.5u

* AVERAGE
* a DC differential level on the inputs moves hp and hn in opposite directions, so pk keeps the mean
XRavgp hp pk vss rhigh w=0.5u l=730u b=0
XRavgn hn pk vss rhigh w=0.5u l=730u b=0

* RESET
* both hold capacitors are emptied while en is low, so a restart begins with pk below rep
XMinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrstp hp enb vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; L=1u keeps off leakage far below the discharge current at 105 C
XMrstn hn enb vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends peak_detector
