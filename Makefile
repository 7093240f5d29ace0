SHELL := /bin/bash
ROOT := $(abspath .)
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all rtl test loop model model-deck model-codes model-envelope model-window signoff gds layout rules crossings check clean reset flow logic

all: rtl

# TRIM LOGIC
# Icarus for the logic tests, Verilator for the loop bench. vlnggen names its library after the
# first .v file and stops if a header of an earlier build is in its folder, so it gets a fresh one.
rtl: build/trim_ctrl_cosim.vvp build/trim_ctrl_cosim.so

build/trim_ctrl_cosim.vvp: rtl/trim_ctrl_cosim.sv rtl/trim_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -o $@ rtl/trim_ctrl_cosim.sv rtl/trim_ctrl.sv

build/trim_ctrl_cosim.so: rtl/trim_ctrl_cosim.sv rtl/trim_ctrl.sv
	rm -rf build/verilator && mkdir -p build/verilator
	cp rtl/trim_ctrl_cosim.sv build/verilator/trim_ctrl_cosim.v
	cp rtl/trim_ctrl.sv build/verilator/trim_ctrl.v
	cd build/verilator && ngspice vlnggen trim_ctrl_cosim.v trim_ctrl.v > vlnggen.log 2>&1
	test -f build/verilator/trim_ctrl_cosim.so || { cat build/verilator/vlnggen.log; exit 1; }
	cp build/verilator/trim_ctrl_cosim.so $@

# RESET TEST AND FLOW
reset:
	bash tests/reset_check.sh

flow:
	$(PYTHON) flow/run_flow.py

# LOGIC BENCH
# The same bench as signoff's logic row, on a tt header of its own and the slicer's schematic.
LOGIC_DIR := build/logic

logic:
	rm -rf $(LOGIC_DIR) && mkdir -p $(LOGIC_DIR)
	printf '%s\n' '* tt' '.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt' \
	  '.option seed=1 method=gear reltol=1e-4 rshunt=1e12' '.temp 27' '.param vdd=1.2' > $(LOGIC_DIR)/header.spice
	SIGNOFF_HEADER=$(LOGIC_DIR)/header.spice SIGNOFF_NETLIST=spice/slicer.sp SIGNOFF_DIR=$(LOGIC_DIR) \
	  $(PYTHON) benches/logic.py

# BEHAVIOURAL MODEL
model: build/model/maaratone_osc.osdi

build/model/maaratone_osc.osdi: model/maaratone_osc.va
	@mkdir -p build/model
	openvaf model/maaratone_osc.va -o $@

# The deck loads the .osdi from its own folder, so each run gets a fresh copy of both.
model-deck: model
	rm -rf build/model/run && mkdir -p build/model/run
	cp model/osc_model.sp build/model/maaratone_osc.osdi build/model/run/
	cd build/model/run && ngspice -b osc_model.sp > ngspice.log 2>&1 || { tail -20 ngspice.log; exit 1; }
	$(PYTHON) model/measure_model.py build/model/run/osc_model.dat

# Records too long for CI, from the model with its parameters extracted at each corner or point
# by benches/model.py under headers built from the kit; doc/model.rst describes them.
model-codes: model layout
	$(PYTHON) benches/model.py codes --out build/model --doc doc/model

model-envelope: model layout
	$(PYTHON) benches/model.py envelope --out build/model --doc doc/model

model-window: model layout
	$(PYTHON) benches/model.py window --out build/model --doc doc/model

# TESTS
test: rtl
	$(PYTHON) -m pytest -q tests

# MAIN JOB
# The whole loop at tt on the drawn cells: the trimmed code, frequency error and amplitude.
loop: rtl layout
	signoff sim signoff/maaratone.toml loop --corner tt

# SIGN-OFF
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# LAYOUT
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

DRAWN := ota ota_agc trim_array

gds: $(DRAWN:%=build/gds/%.gds)

layout: gds $(DRAWN:%=build/annotated/%.spice)

build/gds/%.gds: layout/draw.py spice/%.sp
	$(PYTHON_EXE) layout/draw.py $*

# schematic devices with the extracted capacitance, for the whole-circuit benches
build/annotated/%.spice: build/gds/%.gds layout/backannotate.py signoff/%.toml
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/backannotate.py spice/$*.sp build/extracted/$*.spice $@

# CROSSINGS
# Run once outside CI; doc/crossings.rst records the results, failures too.
CROSSING_CORNERS := ss_cold_high ff_hot_low ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := amp cell_ota cell_ota_agc cell_trim_array r1_detector r3_reach r5_headroom bias cmfb

# The box points: x at each process with its passives at the four supply and temperature
# corners, and the enable and ramp start cases where x is lowest and highest.
BOX_RUNS := start_x:tt_box,ss_box,ff_box:vdd=1.08,1.32:temp=-40,105 \
	startup_box:tt_box,ff_box:vdd=1.08:temp=105 \
	startup_box:ss_box:vdd=1.32:temp=-40

crossings: rtl layout
	@mkdir -p build/crossings && rm -f build/crossings/failed
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/maaratone_crossings.toml $$bench --corner $$corner --out build/crossings/$$bench-$$corner \
	    > build/crossings/$$bench-$$corner.log 2>&1 || echo "$$bench $$corner: signoff sim failed" >> build/crossings/failed; \
	done & done; \
	for run in $(BOX_RUNS); do ( IFS=: read bench corners vdd temp <<< "$$run"; name=$$bench-$${corners%%,*}-$${vdd#vdd=}; \
	  signoff sim crossings/maaratone_crossings.toml $$bench --corner $$corners --at $$vdd --at $$temp \
	    --out build/crossings/$$name > build/crossings/$$name.log 2>&1 || echo "$$run: signoff sim failed" >> build/crossings/failed ) & \
	done; wait
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  grep -h "^$$bench $$corner" build/crossings/$$bench-$$corner.log || echo "$$bench $$corner: no figures"; done; done
	@grep -h "^start_x \|^startup_box \|^startup " build/crossings/start*.log
	@! cat build/crossings/failed 2>/dev/null

# LAYOUT RULES
rules:
	$(PYTHON_EXE) layout/rules.py build/gds/ota.gds build/gds/ota_agc.gds build/gds/trim_array.gds

# WHOLE CHECK, AS CI RUNS IT
check: rtl layout rules test signoff

clean:
	rm -rf build
