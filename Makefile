PYTHON ?= python3
CONFIG := signoff/cupric_polar.toml
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CORNER ?= tt

.PHONY: all netlist test pa_high sim signoff power_up layout crossings clean

all: netlist layout

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc tools/netlist.py
	$(PYTHON) tools/netlist.py $*

test:
	$(PYTHON) -m pytest -q tests

# drawn switch core, by Magic with the kit's device generators
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/switch_core.gds

build/layout/switch_core.gds: layout/switch_core.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/switch_core.tcl </dev/null >magic.log 2>&1
	grep -q '^switch_core .* um$$' build/layout/magic.log

# high-range transient at one corner, with Pout and drain efficiency
pa_high: netlist
	signoff sim $(CONFIG) pa_high --corner $(CORNER)

# any bench at one corner: make sim BENCH=env_ac CORNER=ss_hot
sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlist
	signoff run $(CONFIG)

# whole circuit from cold: bias, then pass device, then carrier
power_up: netlist
	signoff sim $(CONFIG) power_up --corner $(CORNER)

# each block's shortest bench and the PA benches at the crossing corners, outside CI;
# corners of one bench run in turn, since they share its run folder
CROSSING_CORNERS := ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := limiter pa_cas_bias startup env_clamp env_limit env_noload pa_high pa_low
crossings: $(CROSSING_BENCHES:%=build/crossings/%.log)
	cat $^ | grep -E '^(row|crossing:|[a-z_]+ [a-z_]+:)' > build/crossings/summary.txt
	cat build/crossings/summary.txt

build/crossings/%.log: $(NETLISTS) build/layout/switch_core.gds
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	  signoff sim crossings/crossings.toml $* --corner $$corner --samples 0 || echo "crossing: $* at $$corner exited $$?"; \
	done > $@.part 2>&1
	mv $@.part $@

clean:
	rm -rf build

# DATASHEET
# plots and doc/datasheet.md from a whole signoff run; the datasheet is still written when a plot
# lacks its data, so that it says which are missing, and the target then fails
SIGNOFF_RUN ?= build/signoff/cupric_polar

.PHONY: datasheet

datasheet:
	$(PYTHON) tools/plots.py $(SIGNOFF_RUN); plots=$$?; $(PYTHON) tools/datasheet.py $(SIGNOFF_RUN) && exit $$plots
