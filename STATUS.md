# STATUS (h5, model first cut, not for the project)

## Works
- model/maaratone_osc.va compiles with OpenVAF in 0.1 s (`make model`, output build/model/maaratone_osc.osdi). Continuous time only, no cross, timer, transition, idtmod or absdelay.
- model/osc_model.sp runs four cores (codes 0, 32, 64, 127) in 1 s (`make model-deck`), and model/measure_model.py prints the figures.
- tests/test_model_measure.py has 11 tests and passes, and tests/test_measure.py still passes (91 tests in both files).

## Figures at default parameters (tran 5 ns step, gear, reltol 1e-5)

| Code | Model (kHz) | Gm/(2 pi C) (kHz) | Error |
| --- | --- | --- | --- |
| 0 | 744.26 | 745.11 | -0.113% |
| 32 | 595.79 | 596.43 | -0.107% |
| 64 | 496.70 | 497.21 | -0.103% |
| 127 | 374.18 | 374.55 | -0.099% |

- Amplitude settles at 248.3 mV at code 64 (248.3 mV at every code).
- Start-up: 23.3 cycles from the 1 mV kick to 90% of final. Release after 29.0 cycles at 90.8% of final. Settling to 5% takes 43.2 cycles after enable, with 10.2% overshoot.
- At a 1 ns step the errors are -0.095% at every code, which leaves about -0.08% from the Gloss1 term (-(Gloss1/Gm)^2/2). With gloss1 = 0 the error was -0.01%.

## Half done or estimated
- gm_exponent (0.25), v_compress (1 V), v_steer (0.5 V), v_preset (0.10 V) and v_boost (0.05 V) are estimates tuned in this deck, not block figures. v_steer at a pair's 67 mV made the loop hunt. v_compress at 0.5 V stalled the start near 160 mV.
- r_zero (435k) assumes about 1.36 kOhm/sq for rhigh, not checked against the kit.
- THD of the model is -44 dBc, against -56 dBc in the circuit, so the tanh compression is probably too strong.

## Next
- The model bench that extracts Gm, C, compression, detector and steering figures from block simulations, then the signoff row.
- A separate compression scale for the gm4 cells if cell_ota_agc shows a different curve from the tanh law.
