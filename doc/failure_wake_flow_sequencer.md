# Wake at ss stops with the flow's sequencer netlist

## Failure

Once the macro simulated the sequencer netlist written from the OpenROAD flow's final netlist (18 cells: port buffers and a clock tree of three sg13g2_buf_4 added to the logic), wake at ss (1.08 V, 0 C) stopped with "timestep too small, trouble with node xdrive_clk.net1" at 100000382.84 ns, 2.84 ns after the rising edge of the third read after the wake, and func at ss never ended. The wake crossing at 1.08 V and 70 C ran to the end with the flow's netlist (83.26 ns, 64 bits).

## Cause

Two causes, one in the circuit and one in the simulation.

The sixteen write-data latches (sg13g2_dllrq_1 in the write driver) had their reset tied to VDDP. When the header turned on, VDDP rose through the latches' threshold with every latch node near mid-supply, so all sixteen came out of reset together from their balance point (net116 of the latch, the reset pull-down's drain, fell from 0.25 to 0.07 V in one step at 103.2 ns). With the Yosys netlist the steps of a time-step grid happened to land over that point; the flow's netlist moves each sequencer step later, past the grid.

With the latches reset properly, the runs still stopped, later and at places that moved with the options: in the write cycles, about 1.8 ns after CLK falls, where the write clock opens all sixteen latches and they take the new data together, and at the restart of the clock after the hold. ngspice names the first node in its own order that fails the convergence test, so xdrive_clk.net1, a node held within microvolts of 0 V, is named in every stop and is not the cause. ngspice's default truncation-error tolerance (trtol 7) lets the step grow to about 0.1 ns into these edges; trtol 3 carries func and wake through them.

## Fix

- The write driver's latch takes its reset from a new column port, ISO_B, low while ISO is high. The reset is pulled while VDDP is off and released only when ISO falls, one cycle after the header has turned on, so no latch on VDDP starts from balance. ISO_B comes from an sg13g2_inv_2 on VDDC driven by the sequencer's ISO output, and the column's layout carries it on a Metal3 line across the write driver (DRC and LVS clean).
- ISO, HDR_B and FTR come through sg13g2_buf_8, sg13g2_buf_4 and sg13g2_buf_8 on VDDC instead of the flow's sg13g2_buf_1 port buffers, which rose in 0.9 ns at ss into the whole array's clamps and isolation.
- func and wake set trtol 3 in their own decks (benches/stimulus.py, TIGHT_STEPS); every other bench keeps the sign-off's options.

## Runs

Every run at ss, 1.08 V and 0 C, on the extracted column, with the sign-off's options `klu method=gear itl4=100` unless the change says otherwise. The first four rows are of 2026-12-26 before this fix (commit 217c819 on); the rest are of 2026-12-26 on the working tree of commit 7dfac6e, each deck written by `signoff sim signoff/dubhe.toml BENCH --corner ss` and rerun by hand with ngspice in a copy of its folder with one change, beside four to ten other simulations.

| Deck | Change | Result |
|---|---|---|
| wake | none, trtol 3 without KLU | stopped at 100000382.84 ns, twice |
| wake | breakpoints 1 us, 300, 100, 30, 10, 3 and 1 ns before the clock restarts | stopped at the same time point |
| wake | reltol 1e-4 | stopped at 1 ps |
| wake | trtol 1 | stopped at 303.4 ns |
| func | write-data latches held transparent by ISO, drivers on ISO, HDR_B and FTR | stopped at 191.84 ns; without the grid at 103.24 ns, where the latches come out of reset |
| func, without the grid | as above, with D gated low by ISO and delayed on VDDC | stopped at 103.24 ns: the reset tied to VDDP still releases there |
| func, without the grid | latches reset by ISO_B (the fix) | passed 103 ns, stopped at 231.86 ns, where the write clock opens the latches |
| func | the fix, with the grid | stopped at 0.100001 s, at the clock's restart after the hold |
| wake | the fix, with the grid | stopped at 0.1 s |
| func, to 700 ns, without the grid | the fix, without KLU | stopped at 211.88 ns |
| func, to 700 ns, without the grid | the fix, rshunt 1e12 | stopped at 211.88 ns |
| func, without the grid | the fix, reltol 1e-4 | stopped at 1 ps |
| func, without the grid | the fix, trtol 1 | no stop in its first 21 minutes; stopped by hand, unfinished, once wake had stopped with trtol 1 |
| func, to 700 ns, without the grid | the fix, chgtol 1e-16 | no stop in its first 14 minutes; stopped by hand, unfinished |
| wake | the fix, trtol 1 | stopped at 305.0 ns |
| func, to 700 ns, without the grid | the fix, trtol 3 | ran to 700 ns, through the write cycles and the first power-down |
| wake, without the grid | the fix, trtol 3 | 83.23 ns, 64 bits, settled, 617 s |

In the CI run of commit db21890 (2026-12-26), with the fix and the time-step grid after each sequencer step, func gave 512 bits with both holds settled at all five corners, wake 83.19 ns with 64 bits at ss, and the wake crossing at sf 82.61 ns.

## The time-step grid removed

func and wake then ran without the grid at every corner that they run in CI, each as its own `signoff sim signoff/dubhe.toml BENCH --corner C -j 1` on the working tree of commit e8d77c6 with the grid taken out of both decks (benches/stimulus.py, `grid=False`) and trtol 3 kept, seven runs side by side on eight cores, 2026-12-27. No run stopped, so no window was kept and no new cause was found: the write-data latches' reset by ISO_B and the drivers on ISO, HDR_B and FTR were what the grid had been standing in for.

| Bench | Corner | Result | Time points | Analysis (s) |
|---|---|---|---:|---:|
| func | tt | 512 bits, both holds settled | 16707 | 2241 |
| func | ss | 512 bits, both holds settled | 16234 | 2236 |
| func | ff | 512 bits, both holds settled | 16937 | 2186 |
| func | sf | 512 bits, both holds settled | 16293 | 2185 |
| func | fs | 512 bits, both holds settled | 16087 | 2180 |
| wake | ss | 83.23 ns, 64 bits, settled | 2798 | 393 |
| wake | ss, 1.08 V, 70 C | 83.29 ns, 64 bits, settled | 2730 | 377 |
| wake | sf | 82.57 ns, 64 bits, settled | 2782 | 373 |
| wake | sf, 1.08 V, 70 C (row wake_crossing_hot_low) | 82.63 ns, 64 bits, settled | 2660 | 361 |

In the CI run of e8d77c6, with the grid, func took 23262 to 24334 time points and about 58 minutes a corner under the same load, and wake about 15 minutes. The other benches that benches/stimulus.py writes (access, read_power, retention, startup) keep the grid, since they have not been run without it.
