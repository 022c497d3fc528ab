PYTHON ?= python3

.PHONY: sequencer

sequencer: dubhe_sequencer.spice

# the flow's final netlist: synth_sequencer.py runs flow/sequencer_flow.sh in build/sequencer/flow
FLOW_INPUTS := $(addprefix ../flow/,config.mk constraint.sdc sequencer_flow.sh)

dubhe_sequencer.spice: dubhe_sequencer.sv synth_sequencer.py $(FLOW_INPUTS)
	$(PYTHON) synth_sequencer.py
