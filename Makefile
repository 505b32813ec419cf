PYTHON ?= python3
RTL := $(wildcard rtl/*.sv)

.PHONY: all tables test pytest rtl-lint rtl-test rtl-reset loop signoff

all: tables test

# SIZING TABLES
tables:
	$(PYTHON) -m sizing.gmid
	$(PYTHON) -m sizing.delay

# TESTS
test: pytest rtl-lint rtl-test rtl-reset

pytest:
	$(PYTHON) -m pytest -q tests

rtl-lint:
	verilator --lint-only -Wall --top-module orislope_ctrl $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/orislope_ctrl.vvp $(RTL)
	yosys -q -p "read_verilog -sv $(RTL); synth -top orislope_ctrl; tee -o build/rtl/stat.txt stat"

rtl-test:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb_ctrl.vvp $(RTL) rtl/tb/tb_ctrl.sv
	vvp -n build/rtl/tb_ctrl.vvp

rtl-reset:
	$(PYTHON) -m model.logic

# TYPICAL-CORNER LOOP
loop:
	signoff sim signoff/pll.toml loop --corner tt
	signoff sim signoff/pll.toml cycles --corner tt

# SIGN-OFF
signoff:
	signoff run signoff/pll.toml
