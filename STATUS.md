# STATUS of h4 (trim logic reset test and OpenROAD flow)

Not for the project, not to be committed.

## What works

- `tests/trim_ctrl_reset_tb.sv` with `tests/reset_check.sh` (`make reset`) runs the reset test in Icarus. Five cases are run (en, start and osc idle or toggling), each with rst_n held low for 8 cycles and 4000 checked cycles after release. Outputs are sampled 1 ns after both clk edges. It prints `unknown_outputs = 0` (40074 samples). A missing Icarus, a compile error, a missing file or a run that does not finish exits non-zero without the figure.
- `flow/` holds config.mk, trim_ctrl.sdc, make_tracks.tcl, fastroute.tcl and run_flow.py (`make flow`). It runs the stock flow in build/flow/ (emptied first) with NUM_CORES=2 and prints `slack_ns = 0.080` (hold at fast) and `violations = 0`.
- The flow settings are CORNERS = slow fast, a 5% derate in the SDC, HOLD_SLACK_MARGIN 0.1, CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100, tracks 0.48 x 0.42 on Metal1 to Metal5, a layer adjustment of 0.3, fill without decaps, and SYNTH_HDL_FRONTEND = slang. CORE_UTILIZATION is 35, so the core is 156 um square and the die 192.9 um square.
- signoff/maaratone.toml has the benches `logic` and `flow` (command benches with no_corners). `signoff validate` passes.
- The rows logic-flow, maaratone:spec:logic_reset, logic_slack and logic_routed are removed from signoff/pending. logic_bench stays, because the logic bench does not print failures yet.
- Makefile has the targets `reset` and `flow`. .ci/run checks for openroad and klayout, for FLOW_HOME and for the Yosys slang plugin. These are checks only, because none of them can be installed from a registry.

## What was run

- `python3 -m pytest -q tests/test_reset_check.py tests/test_flow_reports.py` gave 22 passed.
- `make reset` printed unknown_outputs = 0.
- `make flow` printed slack_ns = 0.080 and violations = 0 in 127.8 s wall (154.7 s user, 15.4 s sys). A direct make run took 116.8 s wall (144.7 s user, 14.0 s sys).
- `signoff sim signoff/maaratone.toml logic flow --corner tt -j 2 --out build/signoff/h4` met logic_reset (0), logic_slack (0.08 ns) and logic_routed (0). It took 125.6 s wall (148.1 s user, 17.4 s sys). logic_bench was not measured and the command exits 1 for that reason, as expected.
- `signoff validate signoff/maaratone.toml` passed.

## Not run

- `signoff run` (whole or --only spec), `make check`, `make test` as a whole, .ci/run and the analog benches.

## Half done and next

- The hold slack after routing (0.08 ns at fast, reg to reg step[3] to step[0]) is under HOLD_SLACK_MARGIN. It is met, but a sign-off timing check could see less.
- The port-budget trap of `signoff help closing` (SKIP_CTS_REPAIR_TIMING and a POST_CTS_TCL that sources the SDC) is not applied, because no block configuration times the logic yet.
- The flow's slack is compared with no independent STA run.
