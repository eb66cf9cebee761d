PYTHON ?= python3
YOSYS ?= yosys
CELL_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.DELETE_ON_ERROR:
.PHONY: all test rtl pytest check-pdk

BENCHES = dc response thd wakeup pd stability startup
JOBS ?= 8

# the filter's testbenches at typical, with the table of figures
all: rtl
	signoff sim signoff/pohlowpass.toml $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/signoff/typical
	cat build/signoff/typical/spec/table.md

# what CI runs: sources built, measurement tests, the whole sign-off and the open items
test: rtl pytest
	@status=0; signoff run signoff/pohlowpass.toml || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

rtl: build/rtl/sequencer.spice build/rtl/sequencer_ready.ic

check-pdk:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(CELL_SPICE)" || { echo "$(CELL_SPICE) not found" >&2; exit 1; }

build/rtl/sequencer.json: rtl/sequencer.sv scripts/synth_sequencer.tcl | check-pdk
	mkdir -p build/rtl
	$(YOSYS) -q -l build/rtl/yosys.log -c scripts/synth_sequencer.tcl

build/rtl/sequencer.spice: build/rtl/sequencer.json scripts/yosys_to_spice.py | check-pdk
	$(PYTHON) scripts/yosys_to_spice.py $< $(CELL_SPICE) -o $@

# hold = 20, as tied in benches/harness.spice
build/rtl/sequencer_ready.ic: build/rtl/sequencer.spice scripts/ready_state.py | check-pdk
	$(PYTHON) scripts/ready_state.py $< --hold 20 -o $@

pytest:
	$(PYTHON) -m pytest -q tests
