# Wake at ss stops with the flow's sequencer netlist

## Failure

Once the macro simulated the sequencer netlist written from the OpenROAD flow's final netlist (18 cells: port buffers and a clock tree of three sg13g2_buf_4 added to the logic), wake at ss (1.08 V, 0 C) stopped with "timestep too small, trouble with node xdrive_clk.net1" at 100000382.84 ns, 2.84 ns after the rising edge of the third read after the wake. The run printed no wake time and no read-back. The sequencer itself behaved as before: READY rose 321 ns after the hold began, against 322.5 ns with the Yosys netlist, and the first two reads returned their words. The wake crossing at 1.08 V and 70 C ran to the end with the flow's netlist (83.26 ns, 64 bits).

## Runs

| Deck | Sequencer netlist | Change | Result |
|---|---|---|---|
| wake at ss, `signoff sim` | flow | none | stopped at 100000382.84 ns, twice |
| the same deck rerun by hand | flow | breakpoints 1 us, 300, 100, 30, 10, 3 and 1 ns before the clock restarts after the hold | stopped at the same time point |
| the same deck rerun by hand | flow | reltol 1e-4 | stopped at 1 ps, trouble with a node of the timing block's CE latch |
| the same deck rerun by hand | flow | trtol 1 in place of 3 | stopped at 303.4 ns, before the hold, trouble with node xdrive_clk.net1 |
| the same deck rerun by hand | Yosys, from fc91c70 | none | 83.19 ns, 64 bits |

Runs of 2026-12-26: `signoff sim signoff/dubhe.toml wake --corner ss` on the benches as committed from 217c819 on, where the flow's netlist came in, and the deck it wrote rerun by hand with ngspice in copies of its folder.

## Cause

Not found. The stop is deterministic and falls inside a read, far from the sequencer's steps, and the node named is the bench's clock driver. Tighter tolerances move the stop but do not remove it, and trtol 1 stops at the same node before the hold. The only change to the circuit is the sequencer's netlist, which now loads CLK with one sg13g2_buf_4 in place of two flip-flop clock pins and drives its outputs through sg13g2_buf_1.

## Fix

None yet. wake_time, settled_before_wake and wake_readback at ss stand in signoff/pending with this note as their reason. The macro keeps the flow's netlist, since that is the sequencer as it will be built.
