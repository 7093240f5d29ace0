ROOT := $(abspath .)
PYTHON ?= python3

.PHONY: all rtl test loop signoff clean

all: rtl

# TRIM LOGIC
rtl: build/trim_ctrl_cosim.vvp

build/trim_ctrl_cosim.vvp: rtl/trim_ctrl_cosim.sv rtl/trim_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -o $@ rtl/trim_ctrl_cosim.sv rtl/trim_ctrl.sv

# TESTS
test: rtl
	$(PYTHON) -m pytest -q tests

# MAIN JOB
loop: rtl
	signoff sim signoff/maaratone.toml loop --corner tt

# SIGN-OFF
signoff: rtl
	signoff run signoff/maaratone.toml

clean:
	rm -rf build
