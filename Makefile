PYTHON ?= python3
RTL := $(wildcard rtl/*.sv)

.PHONY: all tables test pytest rtl-lint rtl-test rtl-reset logic-sweep dtc-deck cycle-tables loop signoff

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
	$(PYTHON) -m measure.logic --reset-only

# LOCK FROM RESET ON EVERY CHANNEL
# The logic bench's sweep of all 121 channels on the tt tables and at the ss and ff DTC gain,
# one corner a process (about 3 minutes each); too long for the sign-off's logic bench.
SWEEP_RUNS := build/logic_sweep

logic-sweep:
	mkdir -p build
	for corner in tt ss ff; do \
		LOGIC_SWEEP=1 SIGNOFF_DIR=$(SWEEP_RUNS)_$$corner $(PYTHON) -m measure.logic --cases sweep_$$corner \
			> $(SWEEP_RUNS)_$$corner.log 2>&1 & \
	done; wait; status=0; for corner in tt ss ff; do \
		cat $(SWEEP_RUNS)_$$corner.log; grep -q "^failures = 0$$" $(SWEEP_RUNS)_$$corner.log || status=1; \
	done; exit $$status

# DTC BENCH DECK
# benches/dtc.sp is written from its template and the code list of measure/dtc_post.py.
dtc-deck:
	$(PYTHON) -m measure.dtc_deck

# CYCLE MODEL TABLES
# Block benches at tt, each into its own folder, then the nominal tables from their waveforms.
# The dco bench's rows run at -40 and 125 C, so it is run here at 27 C. signoff sim exits 1 when
# a row misses (dtc_inl, dtc_supply and tdc_step are pending), so its status is ignored; it empties
# each folder first, and the generator fails on any file that a run did not write.
CYCLE_RUNS := build/signoff/cycle

cycle-tables:
	-signoff sim signoff/pll.toml dco --corner tt --at temp=27 -j 1 --out $(CYCLE_RUNS)_dco
	-signoff sim signoff/pll.toml dtc --corner tt --samples 0 -j 1 --out $(CYCLE_RUNS)_dtc
	-signoff sim signoff/pll.toml tdc --corner tt --samples 0 -j 1 --out $(CYCLE_RUNS)_tdc
	-signoff sim signoff/pll.toml div --corner tt -j 1 --out $(CYCLE_RUNS)_div
	$(PYTHON) -m model.cycle_tables $(CYCLE_RUNS)_dco $(CYCLE_RUNS)_dtc $(CYCLE_RUNS)_tdc $(CYCLE_RUNS)_div \
		tests/cases/cycle_tables_tt.txt

# TYPICAL-CORNER LOOP
loop:
	signoff sim signoff/pll.toml loop --corner tt
	signoff sim signoff/pll.toml cycles --corner tt

# SIGN-OFF
signoff:
	signoff run signoff/pll.toml
