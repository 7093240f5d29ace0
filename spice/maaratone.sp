* Maara-Tone analog macro
.subckt maaratone outp outn vcm vamp en b0 b1 b2 b3 b4 b5 b6 osc vdd vss

Xbias en ib1 ib2 ibagc ibpd ibint ibsl vdd vss bias
Xcore n1p n1n outp outn vcm b0 b1 b2 b3 b4 b5 b6 ib1 ib2 igm3 igm4 en vdd vss osc_core
Xpd outp outn vcm vamp pk rep rel rdy ibpd en vdd vss peak_detector
Xagc pk rep rel rdy ibagc igm3 igm4 ibint en vdd vss agc_integrator
Xsl n1p n1n osc ibsl vdd vss slicer
Xatk outp outn pk vamp ibpd en vdd vss attack

* WIRE LOADS
* estimated routing between the blocks
Cwpk pk vss 20f
Cwrep rep vss 20f
Cwrel rel vss 20f
Cwib1 ib1 vss 30f
Cwib2 ib2 vss 30f
Cwig3 igm3 vss 30f
Cwig4 igm4 vss 30f
Cwosc osc vss 20f
.ends maaratone
