* Maara-Tone behavioural model at default parameters: frequency against code, amplitude and start-up

.control
pre_osdi maaratone_osc.osdi
.endc

.param kick_at = 12u

* STIMULUS
Ven en 0 pwl(0 0 100n 0 110n 1.2)
Vkick kick 0 pwl(0 0 {kick_at} 0 {kick_at + 10n} 1m)

* ONE CORE PER CODE
* Bits from b0 to b6, tied to lo (0 V) or hi (1.2 V).
Vhi hi 0 1.2
Vlo lo 0 0
.model osc maaratone_osc
Ncode0 en kick lo lo lo lo lo lo lo v1_0 v2_0 pk_0 vctl_0 q_0 osc
Ncode32 en kick lo lo lo lo lo hi lo v1_32 v2_32 pk_32 vctl_32 q_32 osc
Ncode64 en kick lo lo lo lo lo lo hi v1_64 v2_64 pk_64 vctl_64 q_64 osc
Ncode127 en kick hi hi hi hi hi hi hi v1_127 v2_127 pk_127 vctl_127 q_127 osc

.options reltol=1e-5 abstol=1e-15 method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 5n 400u 0 5n
wrdata osc_model.dat v(v2_0) v(v2_32) v(v2_64) v(v2_127) v(pk_64) v(vctl_64) v(q_64)
quit
.endc
.end
