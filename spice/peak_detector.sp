* AC-coupled full-wave peak detector with replica and release followers on taps below vamp
.subckt peak_detector inp inn vcm vamp pk rep rel rdy ibias en vdd vss

* COUPLING
* 2 pF against about 0.1 pF of follower input; 4.7M to vcm puts the corner near 17 kHz. The
* plates face n2 with their bottom side, so the bottom-plate parasitic loads the driven node.
XCcp ap inp cap_cmim w=36.5u l=36.5u
XCcn an inn cap_cmim w=36.5u l=36.5u
XRbp ap vcm vss rhigh w=0.5u l=1460u b=0
XRbn an vcm vss rhigh w=0.5u l=1460u b=0

* DISCHARGE CURRENTS
* units of 1u/100u against a 10u/10u diode give about 25 nA each. Two units on the 12 pF hold
* capacitor droop about 4 mV a half period, and each follower returns one unit on average.
* The replica and the release follower carry 3 units each. That is near e^-0.5 times the
* followers' burst-to-mean ratio (4.7 at 27 C), where the replica's offset against the bursting
* followers stops moving with temperature.
XMdiode ibias ibias vss vss sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMd1 pk ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd2 pk ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr1 rep ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr2 rep ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr3 rep ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl1 rel ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl2 rel ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl3 rel ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* FOLLOWERS
* 30 um2 each keeps the follower mismatch in the amplitude budget
XMfp fd ap pk vss sg13_lv_nmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMfn fd an pk vss sg13_lv_nmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMfr vdd tap_rep rep vss sg13_lv_nmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMfl vdd tap_rel rel vss sg13_lv_nmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* HOLD CAPACITORS
XChold pk vss cap_cmim w=89.4u l=89.4u
XCrep rep vss cap_cmim w=36.5u l=36.5u
XCrel rel vss cap_cmim w=36.5u l=36.5u

* REPLICA AND RELEASE TAPS
* 9.2M from vcm to vamp moves vamp through its 10k source by 0.1%. The replica gate sits 16.2%
* of the 125 mV (20.3 mV) under vamp, which takes up the coupling divider and the offset left
* at the replica's ratio. The release gate sits a further 31.25 mV under it.
* While the envelope grows 17% a cycle, the followers must also charge the hold capacitor, and
* pk lags the peak by nUt ln(1 + slope / droop), about 40 mV. rel sits 28 mV under rep, so the
* release comes near 90% of the target with a small error left for the integrator.
XRt1 vcm t1 vss rhigh w=0.5u l=608u b=0
XRt2 t1 t2 vss rhigh w=0.5u l=608u b=0
XRt3 t2 tap_rel vss rhigh w=0.5u l=608u b=0
XRt4 tap_rel tap_rep vss rhigh w=0.5u l=776u b=0
XRt5 tap_rep vamp vss rhigh w=0.5u l=504u b=0

* SUPPLY DETECTOR
* sok rises once vdd is about 0.97 V (0.92 to 0.99 V over the corners) above vss. The PMOS
* compares vdd with rep, a follower Vgs under vamp, so the NMOS and PMOS thresholds largely
* cancel over process and temperature. Below it n2 cannot reach vcm and the release
* comparator reads wrongly, so on a slow supply ramp with en high nothing may start.
XMsd sok rep vdd vdd sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMsk sok ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 25 nA
XMsip sbad sok vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; long, to limit the crowbar current while sok ramps
XMsin sbad sok vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* READY TIMER
* A 25 nA copy of ibias charges 0.3 pF, so rdy rises about 6 us after the bias is up and the
* supply is good. Until then the coupling nodes sit at vcm, pk is held low and the integrator's
* start latch is held set, so the common-mode rise of n2 after enable or power-up never
* reaches the hold capacitor. en low or a low supply restarts it from 0.
XMtn tpd ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtpd tpd tpd vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtpu tpd en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; holds the zero-current diode at vdd while en is low
XMtp tmr tpd vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCt tmr vss cap_cmim w=14u l=14u
XMtr tmr enb vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; long, so its leakage at 105 C stays far below the 25 nA
XMts tmr sbad vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi1p rdyb tmr vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; long, to limit the crowbar current while tmr ramps
XMi1n rdyb tmr vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi2p rdy rdyb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2n rdy rdyb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RESET
* Two long narrow devices in series hold pk near vcm - Vgs rather than at vss, because the
* followers conduct with their gates held at vcm. Minimum-length devices drew 48 uA through
* them while en was low. The stack still leaks far below the discharge current at ff and 105 C,
* where a single 1u/2u device leaked 13 nA and pulled pk 5 mV low.
XMrst1 pk rdyb rst_mid vss sg13_lv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrst2 rst_mid rdyb vss vss sg13_lv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMhp ap rdy vcm vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhn an rdy vcm vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* POWER-DOWN
* The followers' drains open while en is low. Their gates stay at vcm, so the reset stack on pk
* drew 1 uA from them, and pk above the integrator's threshold let its pair conduct into vctl.
XMfsw fd enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends peak_detector
