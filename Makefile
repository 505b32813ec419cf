PYTHON ?= python3

.PHONY: tables

tables:
	$(PYTHON) -m sizing.gmid
	$(PYTHON) -m sizing.delay

RTL := $(wildcard rtl/*.sv)

.PHONY: rtl-lint rtl-test

rtl-lint:
	verilator --lint-only -Wall --top-module orislope_ctrl $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/orislope_ctrl.vvp $(RTL)
	yosys -q -p "read_verilog -sv $(RTL); synth -top orislope_ctrl; tee -o build/rtl/stat.txt stat"

rtl-test:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb_ctrl.vvp $(RTL) rtl/tb/tb_ctrl.sv
	vvp -n build/rtl/tb_ctrl.vvp
