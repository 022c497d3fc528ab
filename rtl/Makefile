PYTHON ?= python3

.PHONY: sequencer

sequencer: dubhe_sequencer.spice

dubhe_sequencer.spice: dubhe_sequencer.sv synth_sequencer.py
	$(PYTHON) synth_sequencer.py
