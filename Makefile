# ============================================================================
# Makefile: Housewren-bias build, typical run and checks
# ============================================================================

PYTHON    ?= python3
PDK_ROOT  ?= /opt/pdk
HD        := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY   := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_PORTS := vccd vss clk rst_n drowsy_req ref_ok boost_cycles5 boost_cycles4 boost_cycles3 \
             boost_cycles2 boost_cycles1 boost_cycles0 footer_on boost_n drowsy_ack
CONFIG    := signoff/housewren.toml
CONFIGS   := signoff/bandgap_core.toml $(CONFIG)

.PHONY: all build layout macro check test signoff crossings datasheet-plots model-records flow bitcell-cap clean

# ---------------------------------------------------------------- typical run
all: macro

macro: build
	signoff sim $(CONFIG) macro --corner tt

# ---------------------------------------------------------------- build
STIMULI   := build/stimulus/macro.sp build/stimulus/sequencer_clock.sp build/stimulus/idle.sp \
             build/stimulus/powerup_clock.sp

build: build/gmid/nfet_01v8.csv build/sequencer/sequencer.sp $(STIMULI) layout build/model/housewren.osdi

build/gmid/nfet_01v8.csv: scripts/gmid.py
	$(PYTHON) scripts/gmid.py build --out build/gmid

build/sequencer/sequencer.json: rtl/sequencer.sv flow/synth.tcl
	mkdir -p build/sequencer
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUT=build/sequencer yosys -q -c flow/synth.tcl

build/sequencer/sequencer.sp: build/sequencer/sequencer.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice sequencer "$(SEQ_PORTS)" $@

build/stimulus/macro.sp: scripts/array_stimulus.py
	$(PYTHON) scripts/array_stimulus.py --schedule macro --out $@

build/stimulus/sequencer_clock.sp: scripts/array_stimulus.py
	$(PYTHON) scripts/array_stimulus.py --schedule macro --clock-only 49.5 10500 --out $@

# pins held at their idle levels for the first millisecond
build/stimulus/powerup_clock.sp: scripts/array_stimulus.py
	$(PYTHON) scripts/array_stimulus.py --schedule macro --clock-only 10062 30000 --clock-ns 125 --out $@

build/stimulus/idle.sp: scripts/array_stimulus.py
	$(PYTHON) scripts/array_stimulus.py --schedule array --start-ns 1e6 --out $@

# ---------------------------------------------------------------- layout
layout: build/layout/bandgap_core.gds

build/layout/bandgap_core.gds: layout/bandgap_core.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/bandgap_core.py $@

# committed picture for the datasheet, not part of the build
doc/bandgap_core_layout.png: build/layout/bandgap_core.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@

# ---------------------------------------------------------------- model
# OpenVAF targets the host's own CPU unless it is told otherwise
build/model/housewren.osdi: model/housewren.va
	mkdir -p build/model
	openvaf --target_cpu generic $< -o $@

# every code, a long run of entries and exits and supply rejection at each
# corner, outside CI, into build/model/records
model-records: build
	$(PYTHON) scripts/model_records.py --out build/model/records

# ---------------------------------------------------------------- datasheet
# committed plots, redrawn from fresh runs at tt, not part of the build
PLOT_BENCHES := macro bandgap_tc shunt_loop setpoint

datasheet-plots: build
	for bench in $(PLOT_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done
	$(PYTHON) scripts/datasheet_plots.py --runs build/signoff --out doc

# ---------------------------------------------------------------- cell capacitance
# one bitcell and the replica in hold at tt, outside CI, into build/bitcell_cap
bitcell-cap:
	mkdir -p build/bitcell_cap
	cd build/bitcell_cap && PDK_ROOT=$(PDK_ROOT) ROOT=$(CURDIR) ngspice -b $(CURDIR)/benches/bitcell_cap.sp > bitcell_cap.log 2>&1; \
	status=$$?; grep -E "^(cell|cells|replica)_[a-z]+_[fp]f = " bitcell_cap.log; grep "^Error" bitcell_cap.log; exit $$status

# ---------------------------------------------------------------- sequencer flow
# stock OpenROAD flow into build/flow; FLOW_MAX_CORES=8 lets a free host use more cores
FLOW_MAX_CORES ?= 2

flow:
	FLOW_MAX_CORES=$(FLOW_MAX_CORES) sh flow/run_flow.sh

# ---------------------------------------------------------------- checks
test:
	$(PYTHON) -m pytest -q tests

# every configuration runs, and any that fails fails the target
signoff: build
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# crossings of the ranges, outside CI
crossings: build
	bash crossings/run.sh

check: build test signoff
	cat signoff/pending

clean:
	rm -rf build
