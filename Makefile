PYTHON ?= python3
YOSYS ?= yosys
CELL_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.DELETE_ON_ERROR:
.PHONY: all test rtl layout pytest check-pdk crossings mismatch logic flow stability-extracted model-plots \
	datasheet-runs doc-plots response-sweep mismatch-figures

BENCHES = dc response thd wakeup pd stability startup
JOBS ?= 8
# Simulations at once in CI: the filter's own on all cores but two, beside the crossings' one. At up to
# one simulation a core a dc run takes about 130 s, as alone; with ten at once on 8 cores it took 200 s.
# A 2-core machine runs one of each.
CI_JOBS ?= $(shell n=$$(nproc); if [ $$n -gt 3 ]; then echo $$((n - 2)); else echo 1; fi)

# the filter's testbenches at typical, with the table of figures
all: rtl
	signoff sim signoff/pohlowpass.toml $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/signoff/typical
	cat build/signoff/typical/spec/table.md

# What CI runs: sources built, measurement tests, the whole sign-off of every configuration and the open
# items. The crossings run beside the filter's own, whose last long runs leave cores idle.
test: rtl layout pytest
	@mkdir -p build; status=0; \
	signoff run signoff/crossings.toml -j 1 > build/crossings.log 2>&1 & crossings=$$!; \
	signoff run signoff/pohlowpass.toml -j $(CI_JOBS) || status=1; \
	wait $$crossings || status=1; cat build/crossings.log; \
	signoff run signoff/biquad1.toml || status=1; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Each block's shortest bench at the crossings of passives against transistors, once, outside CI
CROSSING_BENCHES = ota switch clockgen vcmgen startup stability pd sequencer response
crossings: rtl
	@status=0; for corner in ss_cold_rc_low ff_hot_rc_high ss_hot ff_cold_rc_high; do \
	  signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $$corner -j $(JOBS) \
	    --out build/crossings/$$corner || status=1; \
	done; exit $$status

# DC gain and offset over 100 mismatch samples at typical, outside CI
mismatch: rtl
	signoff sim signoff/pohlowpass.toml dc --corner tt --samples 100 -j $(JOBS) --out build/mismatch
	cat build/mismatch/spec/table.md

# the runs behind the datasheet's plots, at typical on two cores, outside CI
DATASHEET_RUN ?= build/datasheet
MISMATCH_RUN ?= build/mismatch
DATASHEET_JOBS ?= 2
datasheet-runs: rtl layout
	signoff sim signoff/pohlowpass.toml wakeup thd response --corner tt --samples 0 -j $(DATASHEET_JOBS) \
	  --out $(DATASHEET_RUN)

# the datasheet's plots from those runs and from `make mismatch`, outside CI (DOC_PLOTS="wakeup thd" leaves
# out the histograms)
DOC_PLOTS ?=
doc-plots:
	$(PYTHON) scripts/datasheet_plots.py $(DOC_PLOTS) --run $(DATASHEET_RUN) --mismatch $(MISMATCH_RUN) --out doc

# mean, sigma and extremes of the dc figures over the samples of the last mismatch run
mismatch-figures:
	$(PYTHON) scripts/mismatch_figures.py build/mismatch

# The whole filter's gain at tones up to 2 MHz at typical against the z-domain design, outside CI. The decks
# are the response bench with its tone, preload and run length changed, run in a configuration that includes
# the filter's own, so biquad1 comes from its extraction as in CI (doc/sweeps.rst).
SWEEP_TONES = 50e3 200e3 400e3 500e3 700e3 1e6 1.5e6 2e6
response-sweep: rtl layout
	$(PYTHON) scripts/response_sweep.py decks build/sweep $(SWEEP_TONES)
	@status=0; signoff sim build/sweep/response_sweep.toml $$(cat build/sweep/benches) --corner tt --samples 0 \
	  -j $(JOBS) --out build/sweep/out || status=1; \
	$(PYTHON) scripts/response_sweep.py table build/sweep/out $(SWEEP_TONES) || status=1; exit $$status

# the sequencer's logic testbench and reset test, failing on any mismatch or unknown, and its place and route
logic:
	@mkdir -p build/logic
	bash scripts/logic_bench.sh bench > build/logic/bench.out; status=$$?; cat build/logic/bench.out; \
	  test $$status -eq 0 && grep -q '^failures = 0$$' build/logic/bench.out
	bash scripts/logic_bench.sh reset > build/logic/reset.out; status=$$?; cat build/logic/reset.out; \
	  test $$status -eq 0 && grep -q '^unknowns = 0$$' build/logic/reset.out

flow:
	bash scripts/flow_sequencer.sh

rtl: build/rtl/sequencer.spice build/rtl/sequencer_ready.ic

# biquad1 as drawn (and each OTA alone), and its picture in the docs
layout: build/layout/biquad1.gds build/layout/biquad1.spice build/layout/stability_wiring.spice

build/layout/biquad1.gds: $(wildcard layout/*.py)
	$(PYTHON) layout/biquad1.py --out $@

# biquad1's extracted netlist with its fingers merged, which the testbenches simulate
build/layout/biquad1.spice: build/layout/biquad1.gds scripts/merge_fingers.py
	signoff extract signoff/biquad1.toml biquad1 -D merged=
	$(PYTHON) scripts/merge_fingers.py build/extracted/biquad1.spice $@

# biquad1's wiring loads for the stability loops. signoff compares them with the committed copy that the
# testbench includes.
build/layout/stability_wiring.spice: build/layout/biquad1.spice scripts/extracted_loads.py
	$(PYTHON) scripts/extracted_loads.py build/extracted/biquad1.spice > $@

# the stability loops of both sections on the OTA as drawn, at the three corners, outside CI
stability-extracted: layout
	signoff extract signoff/pohlowpass.toml ota -D ota_layout=build/layout/ota.gds
	$(PYTHON) scripts/merge_fingers.py build/extracted/ota.spice build/layout/ota.spice
	signoff extract signoff/pohlowpass.toml ota_fast -D ota_fast_layout=build/layout/ota_fast.gds
	$(PYTHON) scripts/merge_fingers.py build/extracted/ota_fast.spice build/layout/ota_fast.spice
	signoff sim signoff/pohlowpass.toml stability --samples 0 -D ota_layout=build/layout/ota.gds \
	  -D ota_extracted=build/layout/ota.spice -D ota_fast_layout=build/layout/ota_fast.gds \
	  -D ota_fast_extracted=build/layout/ota_fast.spice -j $(JOBS) --out build/stability_extracted
	cat build/stability_extracted/spec/table.md

doc/biquad1_layout.png: build/layout/biquad1.gds scripts/layout_png.py
	$(PYTHON) scripts/layout_png.py $< $@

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

# The model's datasheet curves, from one model bench run at tt, outside CI. TONES may name a CSV of
# transistor tones (frequency_hz, gain_db), such as build/sweep/out/tones.csv from make response-sweep.
TONES ?=
model-plots: rtl layout
	signoff sim signoff/pohlowpass.toml model --corner tt --samples 0 -j 1 --out build/model_tt
	$(PYTHON) model/plots.py build/model_tt/spec/model/tt/model_parameters.json \
	  --source "tt, make model-plots" $(if $(TONES),--tones $(TONES) --tones-source "transistors, biquad1 extracted, tt, make response-sweep") \
	  --out doc
