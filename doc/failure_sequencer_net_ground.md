# Sequencer netlist: a flow net named as the ground

## Failure

The first netlist written from the OpenROAD flow's 6_final.v had nets named `0` and `1`. In SPICE, node 0 is the ground, so one internal net of the sequencer would have been shorted to VSS in every whole-macro bench.

## Cause

The flow names some nets `_0_` and `_1_`. The name cleaning of rtl/synth_sequencer.py stripped the underscores, which had been harmless for the names that Yosys alone wrote.

## Fix

Every net name now starts with a letter (`_0_` becomes `n0`), and names are made unique regardless of case, since SPICE ignores case. tests/test_sequencer_netlist.py checks on a hand-written gate-level netlist (tests/cases/sequencer_gates.v) that no net becomes node 0. Found while the netlist was first written from the flow, 2026-12-26, before any bench simulated it.
