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

## Synthesis and netlist

`make -C rtl sequencer` runs `rtl/synth_sequencer.py`, which rebuilds `rtl/dubhe_sequencer.spice`:

1. Yosys reads the RTL with the built-in `read_slang` frontend and runs `synth -flatten -nofsm`. FSM recoding is disabled so that the Gray encoding is kept.
2. `dfflibmap` and `abc` map onto the typical 1.20 V, 25 C sg13g2_stdcell Liberty, with the ORFS dont-use list for IHP (lgcp, sighold, slgcp, dfrbp_2). Constants, if any, go to sg13g2_tiehi and sg13g2_tielo.
3. The script reads the `.subckt` lines of the kit's stdcell SPICE and writes each instance in that pin order, with VDD on VDDC. It stops with an error on a cell or pin that has no `.subckt` entry, an unconnected input, or a constant with no tie cell. Unconnected outputs get their own net.

The netlist starts with a comment naming the command. Yosys' log is kept in `build/sequencer/yosys.log`.

| Cell | Count |
|---|---|
| sg13g2_dfrbpq_1 | 2 |
| sg13g2_and2_1 | 1 |
| sg13g2_inv_1 | 1 |
| sg13g2_nand2_1 | 1 |
| sg13g2_nand3b_1 | 1 |
| sg13g2_nor2_1 | 1 |
| sg13g2_or2_1 | 1 |
| sg13g2_xnor2_1 | 1 |
| total | 9 cells, 163.3 um2 |

The outputs come from X1 cells. The header and footer gates and the ISO fan-out are large loads, so their edges will be slow. The wake bench measures the effect.

`tests/test_sequencer_netlist.py` runs the script on a missing RTL file, garbled RTL and a kit SPICE with no `.subckt` lines or no flip-flop, and expects each to fail. It also checks that every instance in the committed netlist has as many nodes as the kit's `.subckt` line has pins, with the supplies on VDDC and VSS, and that the committed netlist matches a fresh run.

## Transistor check

`sh sim/sequencer/run.sh` simulates the netlist in ngspice at tt, 1.2 V and 27 C, outside CI. VDDC comes from the supply through 1 ohm. CLK (50 MHz), PD and RST_N come from PWL sources through sg13g2_buf_2, with PD changing 0.3 ns after an edge, and every output drives a sg13g2_inv_1. The stimulus releases reset mid-cycle, wakes to ACTIVE, holds PD high for four edges into SLEEP, low for four edges back to ACTIVE, reverses a request after two steps down, and asserts reset again from ISOLATED.

The deck decodes the state 10 ns after each edge, checks it and the four outputs against the table, counts mid-rail crossings of HDR_B, FTR and ISO against the steps taken, and checks that ISO stays high through the reset from ISOLATED. It prints the number of failures. The last run gave 0 failures:

| Figure | Value |
|---|---|
| states after edges 1 to 18, then reset | 0 1 2 3 3 2 1 0 0 1 2 3 3 2 1 2 3 2, then 0 |
| CLK to READY rise | 0.354 ns |
| PD rise to READY fall | 0.037 ns |
| lowest ISO during the reset from ISOLATED | 1.175 V (VDDC 1.2 V) |
| run time, one thread | about 15 s |

## Later checks

These benches are not built yet. Their rows are in the limits file.

| Check | Figure | What it will do |
|---|---|---|
| self-checking bench | sequencer.failures, sequencer.worst_cycles | drives the RTL with the macro's real-number model through power-down, wake, reversals at every step and PD held through saturation; checks each output against the state table after every edge, that READY is low in every cycle in which PD is high, that no access is accepted while ISO is high, and that footer-on precedes header-on precedes ISO release; reports the longest sequence in cycles (limit 4) |
| Icarus reset test | sequencer_reset.unknown_outputs | starts every flip-flop unknown, asserts RST_N with CLK both running and stopped, and counts outputs still X or Z after reset and after release just before and just after an edge |
| OpenROAD flow | sequencer_flow.setup_slack_ns, hold_slack_ns, route_violations | the kit's stock ORFS flow on ihp-sg13g2 at 50 MHz; worst setup and hold slack at the slow and fast corners with a 5% derate, and detailed-route violations |
