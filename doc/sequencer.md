# Power-down sequencer

`dubhe_sequencer` is the always-on controller that takes the macro into sleep and back. It is a four-state ladder in Gray code, clocked by CLK on the VDDC supply. Every rising edge of CLK with PD high moves it one step down, saturating in SLEEP, and every edge with PD low moves it one step up, saturating in ACTIVE. A request reversed part-way retraces the same steps, and every step changes one state bit and one switch control.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | macro clock, 50 MHz |
| RST_N | in | asynchronous reset to SLEEP, active low, released without a synchroniser |
| PD | in | power-down request, launched from flip-flops on CLK |
| HDR_B | out | periphery header gate, high turns the header off |
| FTR | out | array footer gate, low leaves VSSA on the clamp |
| ISO | out | isolation of every periphery signal into the array, high isolates |
| READY | out | access accepted at the next edge |
| VDDC, VSS | supply | SPICE netlist only |

## States

| State | Code | HDR_B | FTR | ISO | READY |
|---|---|---|---|---|---|
| 3 ACTIVE | 10 | 0 | 1 | 0 | NOT PD |
| 2 ISOLATED | 11 | 0 | 1 | 1 | 0 |
| 1 PERIPH_OFF | 01 | 1 | 1 | 1 | 0 |
| 0 SLEEP | 00 | 1 | 0 | 1 | 0 |

Power-down is isolate, header off, footer off. Wake is footer on, header on, isolation off, so each sequence takes three edges. READY is combinational in PD and falls in the cycle in which PD rises, so the edge that starts power-down accepts no access.

## Output decode

The outputs are decoded from the two state flip-flops:

| Output | Decode |
|---|---|
| HDR_B | `!state[1]` |
| FTR | `state[1] \| state[0]` |
| ISO | `!state[1] \| state[0] \| !RST_N` |
| READY | `state == ACTIVE && !PD && RST_N` |

Because each clocked step flips exactly one state bit, every decode sees one input change per step and changes at most once, with no glitch on HDR_B, FTR or ISO. Yosys maps each of them to a single gate (inv, or2, nand3b). The asynchronous reset is the one event that clears both bits at once. From ISOLATED (11) the flip-flops can pass through ACTIVE (10) on the way to SLEEP (00), which would drop ISO and raise READY for a moment, so both are also gated by RST_N. FTR and HDR_B only fall and rise respectively under reset, so they need no gating.

READY can show a runt pulse when PD rises just after the edge at which the ladder reaches ACTIVE. With PD 0.3 ns after the edge, the transistor check saw a 0.19 V bump at tt. READY is only sampled at the rising edge of CLK, so the runt does no harm.

## Reset

RST_N clears both flip-flops asynchronously and is released with no synchroniser. In SLEEP with PD low, only `state[0]` has a different next value, so a release that violates recovery either takes the step or misses it. A miss costs one cycle and can never produce an illegal code.

## Flow and netlist

The sequencer goes through the kit's stock OpenROAD-flow-scripts flow ($FLOW_HOME, platform ihp-sg13g2), and the macro's SPICE netlist is written from the flow's final netlist. `flow/config.mk` and `flow/constraint.sdc` set the run:

| Setting | Value |
|---|---|
| RTL | `rtl/dubhe_sequencer.sv`, read by `read_slang` |
| clock | CLK, 20 ns (50 MHz) |
| PD and RST_N | input delay 4 ns (20% of the period), driven by sg13g2_buf_2 |
| HDR_B, FTR, ISO, READY | output delay 4 ns, no load set |
| derate | `set_timing_derate` -late 1.05 and -early 0.95 |
| corners | CORNERS = slow fast, with the kit's Liberty: slow 1.08 V, 125 C and fast 1.32 V, -40 C |
| hold margin | HOLD_SLACK_MARGIN 0.1 ns |
| die and core | 140 um by 140 um, core 20 um inside: the stock power ring needs a core of about 100 um |
| placement | PLACE_DENSITY 0.3 |
| port buffers | none (DONT_BUFFER_PORTS 1): the switch driver buffers HDR_B, FTR and ISO, and PD and RST_N come from buffers outside |
| clock tree buffers | sg13g2_buf_1 only (CTS_BUF_LIST) |
| cells not used | sg13g2_nor2_2 and sg13g2_or2_2, besides the platform's list (DONT_USE_CELLS), so that every gate has drive 1 |
| clock tree | CTS_CLUSTER_SIZE 8 and CTS_BUF_DISTANCE 100 um, for the Liberty's fanout limit of 8 |
| fill | sg13g2_fill_1 and sg13g2_fill_2 only, since decap cells break rule M1.b |
| seed | OR_SEED 1 |

`sh flow/sequencer_flow.sh` (or `make flow`) runs the flow in a fresh `build/flow` on NUM_CORES threads (default `nproc`), then `flow/report.tcl` reads `6_final.odb` in OpenROAD with the slow and fast Liberty, the written SDC with the derate set again, and the extracted `6_final.spef`. It prints three figures and exits non-zero when the flow fails or a figure can't be read:

| Figure | Meaning |
|---|---|
| setup_slack_ns | worst setup and recovery slack over the slow and fast corners, with the derate |
| hold_slack_ns | worst hold and removal slack over the slow and fast corners, with the derate |
| route_violations | violations of the router's own check (`drt::check_drc`) on the final database, fill cells included |

An unconstrained design, whose slack is infinite, is an error. The flow's log is `build/flow/flow.log`, and the report with the worst paths is `build/flow/report.log`.

`make -C rtl sequencer` (`make sequencer`) runs `rtl/synth_sequencer.py`, which rebuilds `rtl/dubhe_sequencer.spice`:

1. It runs `flow/sequencer_flow.sh --netlist build/sequencer/flow`, the same flow in a folder of its own, and takes its `6_final.v`. The flow has already left out physical-only cells there.
2. Yosys reads that netlist with the kit's typical Liberty as black boxes, for the pin directions, and writes it as JSON.
3. Fill and antenna cells are dropped, since they have no logic. Buffers, clock buffers and resized cells stay.
4. The script reads the `.subckt` lines of the kit's stdcell SPICE and writes each instance in that pin order, with VDD on VDDC. It stops with an error on a cell or pin that has no `.subckt` entry, an unconnected input, or a constant with no tie cell. Unconnected outputs get their own net. Net names are made unique regardless of case and start with a letter, so that the flow's net `_0_` never becomes node 0, the ground.

The netlist starts with a comment naming the command. Yosys' log is kept in `build/sequencer/yosys.log`. The flow gives the same netlist and layout on one, two and eight threads.

| Cell | Count | Role |
|---|---|---|
| sg13g2_dfrbpq_1 | 2 | state |
| sg13g2_and2_1 | 1 | next state |
| sg13g2_nand2_1 | 1 | next state |
| sg13g2_xnor2_1 | 1 | next state |
| sg13g2_inv_1 | 1 | HDR_B decode |
| sg13g2_or2_1 | 1 | FTR decode |
| sg13g2_nand3b_1 | 1 | ISO decode |
| sg13g2_nor2_1 | 1 | READY decode |
| sg13g2_buf_1 | 3 | clock tree, a root and one leaf for each flip-flop |
| total | 12 cells, 185.1 um2 | |

This is the netlist of `make sequencer`, 2026-12-27. Each output comes straight from its decode gate, and PD and RST_N go straight to the gates and flip-flops. The header and footer gates and the ISO fan-out are large loads, which the switch driver's buffers on VDDC drive. Before the last three settings the flow wrote 18 cells, 255.8 um2: an sg13g2_or2_2 and an sg13g2_nor2_2 for the FTR and READY decodes, a port buffer (sg13g2_buf_1) on each of the six ports, and a clock tree of three sg13g2_buf_4.

### Flow results

`make flow` with NUM_CORES=2, 2026-12-27, on commit 1157a65 with the port, clock-tree and drive settings above:

| Figure | Slow corner | Fast corner | Worst | Limit |
|---|---:|---:|---:|---|
| setup_slack_ns | 11.540 | 11.817 | 11.540 | at least 0 |
| hold_slack_ns | 0.438 | 0.180 | 0.180 | at least 0 |
| route_violations | | | 0 | at most 0 |

The worst setup path runs from RST_N through the ISO decode to READY at the slow corner. The worst hold path runs from one flip-flop to the other through the xnor2 at the fast corner. Without the derate, the worst slacks are 11.562 ns and 0.193 ns (the same database, read again in OpenROAD with the derate set to 1). The run took 40 s on two threads. The netlist before the last three settings gave 11.333 ns and 0.182 ns (`signoff sim signoff/dubhe.toml sequencer_flow`, 2026-12-26, on commit 9fbeb32).

`tests/test_sequencer_netlist.py` runs the script on a missing RTL file, garbled RTL, a missing or garbled netlist (`tests/cases/sequencer_garbled.v`) and a kit SPICE with no `.subckt` lines or no flip-flop, and expects each to fail. On the hand-written `tests/cases/sequencer_gates.v` it checks that fill and antenna cells are dropped and that no net becomes node 0. It also checks that every instance in the committed netlist has as many nodes as the kit's `.subckt` line has pins, with the supplies on VDDC and VSS. That the committed netlist matches a fresh run of the flow is checked by `make check-generated`, which `make check` runs.

## Reset test

`sh flow/sequencer_reset.sh` (or `make sequencer-reset`) runs the flow in `build/sequencer_reset/flow`, since benches share no results, and simulates its `6_final.v` with the kit's Verilog cell models in Icarus (`iverilog -g2012`). It prints `unknown_outputs = N` and exits non-zero when Icarus fails to build or run the test. Given a netlist as its argument, it tests that netlist without running the flow.

The testbench, `flow/sequencer_reset.sv`, drives five copies of the netlist, one for each case. Every copy starts with its flip-flops and inputs unknown, with no initial values. Clock edges come every 20 ns.

| Case | Clock during reset | PD | RST_N released |
|---|---|---|---|
| 0 | stopped low | low | with the clock stopped; the first rising edge 25 ns later |
| 1 | running | low | 1 ns before a rising edge |
| 2 | running | low | 1 ns after a rising edge |
| 3 | running | high, low 0.3 ns after the fourth edge after release | 5 ns before a rising edge |
| 4 | stopped high | low | with the clock stopped; a falling edge 15 ns later, the first rising edge 25 ns later |

Once a case has driven RST_N low, its four outputs are sampled every 0.5 ns, off the stimulus' 1 ns grid, until 300 ns. An output that is X or Z at any sample in any case counts once, so the figure is 0 to 4. The log also gives each case's outputs just before release (SLEEP, 1 0 1 0) and at the end (ACTIVE, 0 1 0 1).

`tests/test_sequencer_reset.py` runs the script on `tests/cases/sequencer_gates.v` (0 unknown outputs), on `tests/cases/sequencer_no_reset.v`, whose flip-flop is never reset (2 unknown outputs), and on a garbled and a missing netlist, which must fail.

| Figure | Value | Limit |
|---|---:|---|
| unknown_outputs | 0 | at most 0 |

`make sequencer-reset` with NUM_CORES=2, 2026-12-27, on commit 1157a65 with the port, clock-tree and drive settings above, in 41 s, nearly all of it the flow.

## Transistor check

`sh sim/sequencer/run.sh` simulates the netlist in ngspice at tt, 1.2 V and 27 C, outside CI. VDDC comes from the supply through 1 ohm. CLK (50 MHz), PD and RST_N come from PWL sources through sg13g2_buf_2, with PD changing 0.3 ns after an edge, and every output drives a sg13g2_inv_1. The stimulus releases reset mid-cycle, wakes to ACTIVE, holds PD high for four edges into SLEEP, low for four edges back to ACTIVE, reverses a request after two steps down, and asserts reset again from ISOLATED.

The deck decodes the state 10 ns after each edge, checks it and the four outputs against the table, counts mid-rail crossings of HDR_B, FTR and ISO against the steps taken, and checks that ISO stays high through the reset from ISOLATED. It prints the number of failures. The last run, the deck of `sim/sequencer/run.sh` on the netlist of `make sequencer`, 2026-12-27, gave 0 failures:

| Figure | Value | Netlist with port buffers |
|---|---|---|
| states after edges 1 to 18, then reset | 0 1 2 3 3 2 1 0 0 1 2 3 3 2 1 2 3 2, then 0 | the same |
| CLK to READY rise | 0.476 ns | 0.541 ns |
| PD rise to READY fall | 0.037 ns | 0.183 ns |
| lowest ISO during the reset from ISOLATED | 1.175 V (VDDC 1.2 V) | 1.199 V |
| run time, one thread | 15 s | about 40 s |

The figures for the netlist with port buffers are from the run on the flow's netlist of commit ad2329e. Without the ISO port buffer, the nand3b's dip during the reset from ISOLATED reaches ISO, 25 mV deep, against the deck's limit of 10% of VDDC.

## Sleep current

The sequencer is on VDDC, so its leakage in SLEEP is part of the macro's VDDC current in sleep. A hand deck simulates the netlist alone at ff, 1.32 V and 70 C, with the corner libraries and options of the retention bench (mos_ff, res_bcs, cap_bcs, hbt_bcs, dio_ff, `klu method=gear itl4=100`). VDDC is an ideal source that feeds only the sequencer. CLK, PD and RST_N come through sg13g2_buf_2 from a supply of their own, and every output drives a sg13g2_inv_1 on that supply. RST_N is released at 1 us with PD held high, so the ladder stays in SLEEP (HDR_B 1, FTR 0, ISO 1, READY 0); the deck measures the outputs and both state bits over the whole run to confirm it. The current is the average of the VDDC source over whole clock cycles in the last of three or four windows, and the last two windows agree within 0.02%.

| Clock | VDDC current | Netlist with port buffers | Window |
|---|---:|---:|---|
| stopped low | 55.4 nA | 108.1 nA | 9 to 10 ms |
| 32.768 kHz | 57.4 nA | 105.7 nA | cycles 120 to 160 |
| 50 MHz | 4.487 uA | 7.936 uA | cycles 1500 to 2000 |

Hand deck, 2026-12-27, on the netlist of `make sequencer` of that day and on that of commit 1157a65. The netlist has no wire capacitance. The flow's `6_final.spef` puts 6.4 fF on the three clock nets inside the sequencer, which would add about 8.5 fC a cycle: 0.42 uA at 50 MHz and 0.3 nA at 32.768 kHz.

## Self-checking bench

benches/sequencer_tb.sv drives the macro's real-number model (design note Real-number model), which contains this RTL unchanged, and checks the sequencer's outputs through it. `python3 benches/sequencer_bench.py` builds and runs it in Icarus, and signoff runs the same command as the bench `sequencer`, with no corner. Icarus 13 refuses the RTL's enum-valued conditional assignments, so the script first elaborates the RTL with Yosys' read_slang and compiles the Verilog that it writes. The model's parameters come from tests/cases/model_typical.params, a copy of the parameter file that the model bench wrote at tt (`signoff sim signoff/dubhe.toml model --corner tt`, 2026-12-26), since benches share no results.

The stimulus runs 20000 cycles of 20 ns from seed 1. PD is held for runs of 1 to 30 edges, so requests are reversed after one or two steps as well as held through saturation. It changes 0.3 ns after an edge, as from flip-flops on CLK, and one change in ten falls mid-cycle instead. RST_N is asserted at random times in about one cycle in 150 and held for 0.1 to 40 ns, across edges as well as within a cycle. Every edge offers an access (CE high) with random WE, A and D.

A reference ladder in the bench follows PD and RST_N. The bench checks the outputs 2 ns after each edge, 0.5 ns before the next, 0.1 ns after each mid-cycle PD change and 0.1 ns after each reset edge:

| Check | Fails when |
|---|---|
| table | HDR_B, FTR, ISO or READY differs from the state table for the reference state |
| unknown | an output is X or Z |
| ready | READY is high outside ACTIVE, or while PD is high |
| order | the header is on while the footer is off, ISO is low while either switch is off, or a switch changes against PD or before its predecessor: wake is footer on, header on, ISO off, and power-down the reverse |
| one_output | an edge changes more than one output, or none while the reference ladder moves |
| cycles | a power-down or wake is still under way after four edges, counted from the first edge that sees the request |
| access | the model takes an access at an edge where PD is high or the macro is not active, or refuses one where it must take it |
| data | a read returns other data than the bench's copy of the words written |
| isolation | Q is not 0 while ISO is high |
| coverage | no complete wake, power-down, reversal, reset, checked read, write or refused access occurred |

The bench prints `failures` (the sum over the checks) and `worst_cycles` (the longest complete or unfinished sequence in edges), and the script puts only these two lines on stdout. It exits with an error if Yosys, Icarus or the simulation fails, or if either figure is missing.

| Figure | Value | Limit |
|---|---:|---:|
| failures | 0 | 0 |
| worst_cycles | 3 | 4 |
| complete wakes and power-downs | 1199 and 1140 | |
| reversals, resets | 802 and 138 | |
| reads checked, writes, accesses refused | 2966, 3000 and 14010 | |

The figures are from `signoff sim signoff/dubhe.toml sequencer` on commit 73b9b0c, 2026-12-26 (3 s). The planted fault sequencer_header_before_footer, which swaps the header and footer decodes, gives 12171 failures. tests/test_sequencer_bench.py runs the script on the project, a missing and a garbled RTL file and a missing and a garbled parameter file.
