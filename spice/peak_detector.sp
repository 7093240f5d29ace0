* AC-coupled full-wave peak detector with replica and release followers on vamp
.subckt peak_detector inp inn vcm vamp pk rep rel ibias en vdd vss

* COUPLING
* 2 pF against about 0.1 pF of follower input; 4.7M to vcm puts the corner near 17 kHz. The
* plates face n2 with their bottom side, so the bottom-plate parasitic loads the driven node.
XCcp ap inp cap_cmim w=36.5u l=36.5u
XCcn an inn cap_cmim w=36.5u l=36.5u
XRbp ap vcm vss rhigh w=0.5u l=1460u b=0
XRbn an vcm vss rhigh w=0.5u l=1460u b=0

* DISCHARGE CURRENTS
* units of 1u/100u against a 10u/10u diode give about 25 nA each. Two units on the 12 pF hold
* capacitor droop about 4 mV a half period. The replica and the release follower get k = 3 times
* that, which covers the followers' burst conduction, the coupling divider and the mean droop.
XMdiode ibias ibias vss vss sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMd1 pk ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd2 pk ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr1 rep ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr2 rep ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr3 rep ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr4 rep ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr5 rep ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr6 rep ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl1 rel ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl2 rel ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl3 rel ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl4 rel ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl5 rel ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl6 rel ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* FOLLOWERS
* 30 um2 each keeps the follower mismatch in the amplitude budget
XMfp vdd ap pk vss sg13_lv_nmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMfn vdd an pk vss sg13_lv_nmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMfr vdd vamp rep vss sg13_lv_nmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMfl vdd tap rel vss sg13_lv_nmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* HOLD CAPACITORS
XChold pk vss cap_cmim w=89.4u l=89.4u
XCrep rep vss cap_cmim w=36.5u l=36.5u
XCrel rel vss cap_cmim w=36.5u l=36.5u

* RELEASE TAP
* eight equal 1.25M segments between vcm and vamp put tap at 3/4 of the 125 mV. While the
* envelope grows 17% a cycle, the followers must also charge the hold capacitor, and pk lags
* the peak by nUt ln(1 + slope / droop), about 40 mV. The tap sits 31 mV under vamp, so the
* release comes near 90% of the target with a small error left for the integrator. 10M in all moves vamp through its 10k source by 0.1%.
XRt1 vcm t1 vss rhigh w=0.5u l=388u b=0
XRt2 t1 t2 vss rhigh w=0.5u l=388u b=0
XRt3 t2 t3 vss rhigh w=0.5u l=388u b=0
XRt4 t3 t4 vss rhigh w=0.5u l=388u b=0
XRt5 t4 t5 vss rhigh w=0.5u l=388u b=0
XRt6 t5 tap vss rhigh w=0.5u l=388u b=0
XRt7 tap t7 vss rhigh w=0.5u l=388u b=0
XRt8 t7 vamp vss rhigh w=0.5u l=388u b=0

* READY TIMER
* A 25 nA copy of ibias charges 0.3 pF, so rdy rises about 6 us after the bias is up. Until
* then the coupling nodes sit at vcm and pk is held low, so the common-mode rise of n2 after
* enable or power-up never reaches the hold capacitor. en low or no supply restarts it from 0.
XMtn tpd ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtpd tpd tpd vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtp tmr tpd vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCt tmr vss cap_cmim w=14u l=14u
XMtr tmr enb vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; long, so its leakage at 105 C stays far below the 25 nA
XMenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi1p rdyb tmr vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; long, to limit the crowbar current while tmr ramps
XMi1n rdyb tmr vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi2p rdy rdyb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2n rdy rdyb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RESET
* L=2u keeps the off leakage far below the 50 nA discharge current at 105 C
XMrst pk rdyb vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhp ap rdy vcm vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhn an rdy vcm vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends peak_detector
