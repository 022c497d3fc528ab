PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/dubhe_*.sch)))
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(LEAVES)))
PYTHON ?= python3

.PHONY: all netlist layout benches sequencer flow sequencer-reset sim test check check-generated crossings plots clean

all: netlist layout

netlist: $(NETLISTS)

build/%.spice: xschem/%.sch | build/.xschem-home
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { rm -f $@; exit 1; }

# the column's schematic for LVS: the hand-written level with the leaves it instances
COLUMN_LEAVES := dubhe_bitcell dubhe_precharge dubhe_write_driver dubhe_sense_amp
build/dubhe_column.spice: spice/dubhe_column.sp $(addprefix build/,$(addsuffix .spice,$(COLUMN_LEAVES)))
	cat $^ > $@

# the drawn column: GDS and .mag of the column and its leaves
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/dubhe_column.gds build/dubhe_column.spice

build/layout/dubhe_column.gds: layout/dubhe_column.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/dubhe_column.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/magic.log; exit 1; }

# the column's extracted netlist, as the sign-off simulates it, for the bench-name test
build/extracted/dubhe_column.spice: build/layout/dubhe_column.gds build/dubhe_column.spice
	signoff extract signoff/dubhe_column.toml dubhe_column

# xschem exits without a netlist when HOME has no .xschem folder
build/.xschem-home:
	mkdir -p build $(HOME)/.xschem
	touch $@

# whole-macro benches, typed out by benches/stimulus.py
STIMULUS_BENCHES := func access read_power read_power_fine_step wake retention startup
HOLD := 100e-3

benches: build/dubhe_bitcell.spice
	for bench in $(STIMULUS_BENCHES); do \
	  $(PYTHON) benches/stimulus.py $$bench --hold $(HOLD) --out benches/$$bench.sp || exit 1; \
	done
	$(PYTHON) benches/column_rw.py --out benches/column_rw.sp
	$(PYTHON) model/write_margin_benches.py build/dubhe_bitcell.spice
	$(PYTHON) benches/hold_sleep_array.py

# generated files that are committed must match their generators
check-generated: benches sequencer
	git diff --exit-code -- benches rtl/dubhe_sequencer.spice

# -B: the committed netlist is newer than its sources, so make would skip the rerun
sequencer:
	$(MAKE) -B -C rtl sequencer

# the sequencer through the stock flow in build/flow, and the reset test on its netlist;
# each runs the flow, about a minute on two cores (NUM_CORES, default nproc)
flow:
	sh flow/sequencer_flow.sh

sequencer-reset:
	sh flow/sequencer_reset.sh

sim: netlist layout
	signoff sim signoff/dubhe.toml func --corner tt

# outside CI: 70 single-threaded runs, three at a time, over an hour; writes doc/crossings.md
crossings: netlist layout
	$(PYTHON) sim/crossings/run.py

# the datasheet's plots in doc/: the drawn column from the build, the rest from sign-off run folders,
# make plots RUN="DIR ..." [PLOTS="wake access"] [OPTIONS="--temp wake=70"]; each DIR is the root
# that signoff sim --out writes
plots: layout
	@test -n "$(RUN)" || { echo "make plots needs RUN=DIR, the root of a sign-off run folder"; exit 1; }
	$(PYTHON) sim/plots/column_layout.py
	$(PYTHON) sim/plots/datasheet_plots.py $(RUN) --out doc $(addprefix --plot ,$(PLOTS)) $(OPTIONS)

test: build/extracted/dubhe_column.spice
	$(PYTHON) -m pytest -q model tests

# the column's configuration first and the macro's last, so that its verdict ends the output;
# one after the other, each with every core, since two side by side slow func, the longest bench
CONFIGS := $(filter-out %.limits.toml signoff/dubhe.toml,$(wildcard signoff/*.toml)) signoff/dubhe.toml

check: netlist layout check-generated test
	@echo "pending rows and parts (signoff/pending):"
	cat signoff/pending
	status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config, started $$(date -u +%H:%M:%S)"; \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
