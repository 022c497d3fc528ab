PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/dubhe_*.sch)))
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(LEAVES)))
PYTHON ?= python3

.PHONY: all netlist benches sequencer sim test check check-generated clean

all: netlist

netlist: $(NETLISTS)

build/%.spice: xschem/%.sch | build/.xschem-home
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { rm -f $@; exit 1; }

# xschem exits without a netlist when HOME has no .xschem folder
build/.xschem-home:
	mkdir -p build $(HOME)/.xschem
	touch $@

# whole-macro benches, typed out by benches/stimulus.py
STIMULUS_BENCHES := func access read_power wake retention startup
HOLD := 100e-3

benches: build/dubhe_bitcell.spice
	for bench in $(STIMULUS_BENCHES); do \
	  $(PYTHON) benches/stimulus.py $$bench --hold $(HOLD) --out benches/$$bench.sp || exit 1; \
	done
	$(PYTHON) model/write_margin_benches.py build/dubhe_bitcell.spice
	$(PYTHON) benches/hold_sleep_array.py

# generated files that are committed must match their generators
check-generated: benches sequencer
	git diff --exit-code -- benches rtl/dubhe_sequencer.spice

# -B: the committed netlist is newer than its sources, so make would skip the rerun
sequencer:
	$(MAKE) -B -C rtl sequencer

sim: netlist
	signoff sim signoff/dubhe.toml func --corner tt

test:
	$(PYTHON) -m pytest -q model tests

check: netlist check-generated test
	@echo "pending rows and parts (signoff/pending):"
	cat signoff/pending
	signoff run signoff/dubhe.toml

clean:
	rm -rf build
