Maara-Tone start-up: enable edge, slow supply ramp, re-enable after a short disable
.include ../spice/osc_core.sp
.include ../spice/maaratone.sp

* REFERENCES
Vcm vcmi 0 0.8
Rcm vcmi vcm 10k
Vamp vampi 0 0.925
Ramp vampi vamp 10k
Vlo lo 0 0

* ENABLE EDGE AT 2 US
Vdda vdda 0 {vdd}
Vena enai 0 pwl(0 0 2u 0 2.02u {vdd})
Rena enai ena 1k
Xa pa na vcm vamp ena lo lo lo lo lo lo vdda osca vdda 0 maaratone
Cpa pa 0 0.5p
Cna na 0 0.5p
Ika pa na pulse(0 1u 2.1u 5n 5n 10n 1)

* SUPPLY RAMP OVER 100 US WITH EN HIGH
Vddb vddb 0 pwl(0 0 100u {vdd})
Renb vddb enb 1k
Xb pb nb vcm vamp enb lo lo lo lo lo lo vddb oscb vddb 0 maaratone
Cpb pb 0 0.5p
Cnb nb 0 0.5p
Ikb pb nb pulse(0 1u 95u 5n 5n 10n 1)

* RE-ENABLE AFTER 100 US LOW
Vddc vddc 0 {vdd}
Venc enci 0 pwl(0 0 2u 0 2.02u {vdd} 200u {vdd} 200.02u 0 300u 0 300.02u {vdd})
Renc enci enc 1k
Xc pc nc vcm vamp enc lo lo lo lo lo lo vddc oscc vddc 0 maaratone
Cpc pc 0 0.5p
Cnc nc 0 0.5p
Ikc pc nc pulse(0 1u 300.1u 5n 5n 10n 1)

Cosca osca 0 20f
Coscb oscb 0 20f
Coscc oscc 0 20f

.control
set num_threads=1
save v(pa) v(na) v(pb) v(nb) v(pc) v(nc)
tran 20n 550u
set wr_vecnames
set wr_singlescale
wrdata startup.txt v(pa) v(na) v(pb) v(nb) v(pc) v(nc)
.endc
.end
