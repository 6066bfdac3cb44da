PYTHON ?= python3
CONFIG := signoff/cupric_polar.toml
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CORNER ?= tt

.PHONY: all netlist test pa_high sim signoff power_up layout fold crossings range_change clean flow gates gates_check logic_tb gate_sim cosim predistort_tables band_corners \
  predistort_tb predistort_flow predistort_netlist predistort_gates

all: netlist layout fold cosim

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc tools/netlist.py
	$(PYTHON) tools/netlist.py $*

test:
	$(PYTHON) -m pytest -q tests

# drawn switch core, by Magic with the kit's device generators
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/switch_core.gds

# the kit's deck does not report the space beside wide lines (Mn.f) between two shapes, so
# tools/wide_space.py checks it; a drawing that fails is kept as switch_core_rejected.gds
build/layout/switch_core.gds: layout/switch_core.tcl tools/wide_space.py
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/switch_core.tcl </dev/null >magic.log 2>&1
	grep -q '^switch_core .* um$$' build/layout/magic.log
	$(PYTHON) tools/wide_space.py $@ > build/layout/wide_space.log 2>&1 || \
	  { cat build/layout/wide_space.log; mv $@ build/layout/switch_core_rejected.gds; exit 1; }
	cat build/layout/wide_space.log

# Magic's netlist of the drawn core with its equal fingers folded into one instance each;
# every bench that holds the core simulates this one
FOLDED := build/layout/switch_core_folded.spice

fold: $(FOLDED)

# layout/extract.toml has no extracted key, since the fold is not there yet
$(FOLDED): build/layout/switch_core.gds build/netlist/switch_core.spice layout/extract.toml tools/fold_extracted.py
	signoff extract layout/extract.toml switch_core > build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	$(PYTHON) tools/fold_extracted.py build/extracted/switch_core.spice $@

# every target that runs a bench needs the leaves, the drawn core and its fold
BENCH_INPUTS := netlist $(FOLDED)

# high-range transient at one corner, with Pout and drain efficiency
pa_high: $(BENCH_INPUTS)
	signoff sim $(CONFIG) pa_high --corner $(CORNER)

# any bench at one corner: make sim BENCH=env_ac CORNER=ss_hot
sim: $(BENCH_INPUTS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: $(BENCH_INPUTS)
	signoff run $(CONFIG)

# whole circuit from cold: bias, then pass device, then carrier
power_up: $(BENCH_INPUTS)
	signoff sim $(CONFIG) power_up --corner $(CORNER)

# whole circuit under the controller in d_cosim: high range to low (range_change), low to high
# (range_return) and a power-down from high range (power_down), each with the carrier on;
# in CI at tt and ss_hot, here at any corner: make range_change CORNER=ss_hot
range_change: $(BENCH_INPUTS) cosim
	signoff sim $(CONFIG) range_change range_return power_down --corner $(CORNER)

# MODEL ACPR
# the model bench's ACPR stage from a table file alone, without and with the predistorter:
# make model_acpr TABLES=build/signoff/cupric_polar/spec/model/ss_hot/tables.txt
TABLES ?= model/tables_tt.txt
.PHONY: model_acpr model_align model_retrain

model_acpr:
	PYTHONPATH=python $(PYTHON) -m cupric_polar.model_pd stage $(TABLES) build/model_acpr

# Outside CI, from the corners' tables of a model bench run (MODEL_RUN/CORNER/tables.txt).
# model_align steps the envelope advance and phase_pd's delay half a DAC sample either side at
# CORNER and fails unless the best ACPR1 against the advance lies within 2 ns of the computed one.
# model_retrain gives ACPR with both paths at every corner, with the tt table and with its own.
MODEL_RUN ?= build/signoff/cupric_polar/spec/model
model_align:
	PYTHONPATH=python $(PYTHON) -m cupric_polar.model_pd align $(MODEL_RUN) build/model_align/$(CORNER) --corner $(CORNER)

model_retrain:
	PYTHONPATH=python $(PYTHON) -m cupric_polar.model_pd retrain $(MODEL_RUN) build/model_retrain

# each block's shortest bench, the whole circuit with its limiter output forced high (carrier_off)
# and the PA benches at the crossing corners, outside CI;
# corners of one bench run in turn, since they share its run folder
CROSSING_CORNERS := ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := limiter pa_cas_bias startup env_clamp env_limit env_noload carrier_off pa_high pa_low
crossings: $(CROSSING_BENCHES:%=build/crossings/%.log)
	cat $^ | grep -E '^(row|crossing:|[a-z_]+ [a-z_]+:)' > build/crossings/summary.txt
	cat build/crossings/summary.txt

build/crossings/%.log: $(NETLISTS) $(FOLDED)
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	  signoff sim crossings/crossings.toml $* --corner $$corner --samples 0 || echo "crossing: $* at $$corner exited $$?"; \
	done > $@.part 2>&1
	mv $@.part $@

# SECOND BAND
# pa_high and pa_low at every carrier of the band rows, at the corners that CI leaves out;
# signoff sim judges every row of a bench at the corner it is given
band_corners: $(BENCH_INPUTS)
	for corner in ss_cold ff_cold; do signoff sim $(CONFIG) pa_high pa_low --corner $$corner || status=1; done; exit $${status:-0}

# PREDISTORTER
# reset contents of both banks, trained on the typical corner's model tables
predistort_tables: rtl/predistort_tables.svh

rtl/predistort_tables.svh: model/tables_tt.txt python/cupric_polar/predistort.py python/cupric_polar/model_fit.py
	PYTHONPATH=python $(PYTHON) -m cupric_polar.predistort $< $@

# self-checking bench around the RTL, in Icarus
predistort_tb:
	SIGNOFF_DIR=build/predistort_tb tools/predistort_tb.sh

# Stock OpenROAD flow with every output under build/predistort_flow, apart from the range
# controller's build/flow. ORFS does not see the included reset contents change, so they
# start the flow afresh like its settings.
PREDISTORT_CORES ?= 4
PD_WORK := build/predistort_flow
PD_FLOW_ARGS := DESIGN_CONFIG=$(CURDIR)/flow/predistort/config.mk WORK_HOME=$(CURDIR)/$(PD_WORK) \
  PROJECT_ROOT=$(CURDIR) NUM_CORES=$(PREDISTORT_CORES)
PD_RESULTS := $(PD_WORK)/results/ihp-sg13g2/predistort/base
PD_REPORTS := $(PD_WORK)/reports/ihp-sg13g2/predistort/base

$(PD_WORK)/settings.stamp: flow/predistort/config.mk flow/range_ctrl/make_tracks.tcl flow/range_ctrl/fastroute.tcl \
    rtl/predistort_tables.svh
	$(MAKE) -C $(FLOW_HOME) $(PD_FLOW_ARGS) clean_all
	mkdir -p $(PD_WORK)
	touch $@

# DRC with the chip-level density rules off, and a second run with them on for the record,
# as for the range controller
predistort_flow: $(PD_WORK)/settings.stamp
	$(MAKE) -C $(FLOW_HOME) $(PD_FLOW_ARGS) finish
	$(MAKE) -C $(FLOW_HOME) $(PD_FLOW_ARGS) KLAYOUT_CMD="klayout -rd densityRules=false" drc
	$(MAKE) $(PD_REPORTS)/6_drc_density.lyrdb

$(PD_REPORTS)/6_drc_density.lyrdb: $(PD_RESULTS)/6_final.gds
	klayout -zz -rd in_gds=$< -rd report_file=$(CURDIR)/$@ \
	  -r $(FLOW_HOME)/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc > $(PD_WORK)/drc_density.log 2>&1

$(PD_RESULTS)/6_final.v: rtl/predistort.sv rtl/predistort_tables.svh $(wildcard flow/predistort/*) \
    flow/range_ctrl/make_tracks.tcl flow/range_ctrl/fastroute.tcl
	$(MAKE) predistort_flow

# the routed gate netlist alone, remade only when it is out of date
predistort_netlist: $(PD_RESULTS)/6_final.v

# the bench on the routed gate netlist with the kit's cell models
predistort_gates: $(PD_RESULTS)/6_final.v
	SIGNOFF_DIR=build/predistort_gates tools/predistort_tb.sh $<

# RANGE CONTROLLER
# stock OpenROAD flow, run in place from FLOW_HOME with every output under build/flow
FLOW_HOME ?= /opt/orfs/flow
FLOW_ARGS := DESIGN_CONFIG=$(CURDIR)/flow/range_ctrl/config.mk WORK_HOME=$(CURDIR)/build/flow \
  PROJECT_ROOT=$(CURDIR) NUM_CORES=4
FLOW_RESULTS := build/flow/results/ihp-sg13g2/range_ctrl/base

logic_tb:
	SIGNOFF_DIR=build/logic tools/logic_tb.sh

# The kit's deck also holds the chip's global density rules (Activ, GatPoly and metal
# coverage over the die and over 800 um tiles), which only the chip's own fill can meet.
# The block is judged with them off, and a second run with them on is kept for the record.
FLOW_REPORTS := build/flow/reports/ihp-sg13g2/range_ctrl/base

# ORFS remakes its steps when the RTL or the SDC changes, but not when its settings do
build/flow/settings.stamp: flow/range_ctrl/config.mk flow/range_ctrl/make_tracks.tcl flow/range_ctrl/fastroute.tcl
	$(MAKE) -C $(FLOW_HOME) $(FLOW_ARGS) clean_all
	mkdir -p build/flow
	touch $@

flow: build/flow/settings.stamp
	$(MAKE) -C $(FLOW_HOME) $(FLOW_ARGS) finish
	$(MAKE) -C $(FLOW_HOME) $(FLOW_ARGS) KLAYOUT_CMD="klayout -rd densityRules=false" drc
	$(MAKE) $(FLOW_REPORTS)/6_drc_density.lyrdb

$(FLOW_REPORTS)/6_drc_density.lyrdb: $(FLOW_RESULTS)/6_final.gds
	klayout -zz -rd in_gds=$< -rd report_file=$(CURDIR)/$@ \
	  -r $(FLOW_HOME)/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc > build/flow/drc_density.log 2>&1

# the routed gate netlist in Icarus, for ngspice's d_cosim in the range_change bench
COSIM_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
cosim: build/logic/range_ctrl_cosim.vvp

# Icarus prints a "sorry" for every edge-sensitive ifnone path in the cell models; the
# specify blocks are not used, so its log is kept and shown only if the compile fails.
build/logic/range_ctrl_cosim.vvp: tb/range_ctrl_cosim.sv $(FLOW_RESULTS)/6_final.v
	mkdir -p build/logic
	iverilog -g2012 -s range_ctrl_cosim -o $@ $^ $(COSIM_CELLS)/sg13g2_stdcell.v $(COSIM_CELLS)/sg13g2_udp.v \
	  > build/logic/range_ctrl_cosim.log 2>&1 || { cat build/logic/range_ctrl_cosim.log; rm -f $@; exit 1; }

# The routed gate netlist as SPICE instances of the kit's cells. No CI bench uses it since
# range_change runs the controller in d_cosim; gates_check keeps it as a transistor-level
# check of the cells' reset and first power-up steps, outside CI.
gates: build/logic/range_ctrl.spice

build/logic/range_ctrl.spice: $(FLOW_RESULTS)/6_final.v tools/gates_spice.py
	mkdir -p build/logic
	$(PYTHON) tools/gates_spice.py $< $@

# the gate netlist in ngspice at tt: reset, then a power-up to high range
gates_check: build/logic/range_ctrl.spice
	cd tests/cases && ngspice -b range_ctrl_gates.sp > ../../build/logic/range_ctrl_gates.log 2>&1
	grep -E '^(clamp_reset|en_reset|seg0_reset|en_rise_ns|pass_end|seg3_end|clamp_end|en_delay_cycles) ' build/logic/range_ctrl_gates.log
	grep -q '^gates_check passed' build/logic/range_ctrl_gates.log

$(FLOW_RESULTS)/6_final.v: rtl/range_ctrl.sv $(wildcard flow/range_ctrl/*)
	$(MAKE) flow

# logic_tb's reset test on the routed gate netlist
gate_sim: $(FLOW_RESULTS)/6_final.v
	SIGNOFF_DIR=build/logic_gates tools/logic_tb.sh $<

clean:
	rm -rf build

# DATASHEET
# plots and doc/datasheet.md from a whole signoff run; the datasheet is still written when a plot
# lacks its data, so that it says which are missing, and the target then fails
SIGNOFF_RUN ?= build/signoff/cupric_polar

.PHONY: datasheet

datasheet:
	$(PYTHON) tools/plots.py $(SIGNOFF_RUN); plots=$$?; $(PYTHON) tools/datasheet.py $(SIGNOFF_RUN) && exit $$plots
