* Fast attack: a bounded damping on n2 while the held peak stands above the replica level
.subckt attack n2p n2n pk vamp ibias en vdd vss

* THRESHOLD FOLLOWER
* The detector's follower on vamp at four discharge units in place of the replica's three on a
* tap 20 mV lower, so att sits rep + 20 mV - nUt ln(4/3), about 10 mV above rep at 27 C and 8 to
* 12 mV over temperature. That is well clear of the 2 mV ripple of pk and of the offsets.
XMfa vdd vamp att vss sg13_lv_nmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; the detector's follower size
XMa1 att ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; four 25 nA units, as the detector's
XMa2 att ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa3 att ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa4 att ibias vss vss sg13_lv_nmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCatt att vss cap_cmim w=36.5u l=36.5u

* COMPARATOR
* NMOS pair on pk and att, 20 um2 each for about 1 mV of offset, 500 nA tail from the
* detector's 10u/10u diode. The load diode sits on the att side, which carries the tail while
* the amplitude is settled, so every node of the comparator is held by a conducting device then;
* with the diode on the pk side its gate sat at almost zero current and a settled run stopped on
* a time step too small.
XMct cts ibias vss vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc1 cout pk cts vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMc2 cd2 att cts vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMcl2 cd2 cd2 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcl1 cout cd2 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* atk rises once pk is a few mV above att, and atkb closes the switch
XMg2p atk cout vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMg2n atk ibias vss vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMip atkb atk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMin atkb atk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* DAMPING
* 2 x 267k across n2 is 15% of Gm1 per side, more than any start conductance, so the envelope
* turns within a cycle. It is a resistor, so it cannot take more than that and never stops the
* oscillation, unlike charge dumped on the integrator.
XRdp n2p dmp vss rhigh w=0.5u l=83u b=0
XRdn n2n dmn vss rhigh w=0.5u l=83u b=0
XMsw dmp atkb dmn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; about 3k on at 0.8 V

* POWER-DOWN
* With en low the bias is off, so the comparator's nodes are lifted to vdd and atk is grounded,
* which keeps the switch open.
XMenp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMenn enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpdc cout en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpdd cd2 en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpda atk enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends attack
