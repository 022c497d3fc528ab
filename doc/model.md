# Real-number model

`dubhe_retain_model` (rtl/dubhe_retain_model.sv) is a timed real-number SystemVerilog model of the macro. It has the ports of the SPICE subcircuit `dubhe_retain`, holds 16 words of 16 bits, and contains the sequencer's own RTL (`dubhe_sequencer`, instanced unchanged). Read access time, wake time and retention current are composed from block figures that the model reads from a parameter file at time 0. A read failure is flagged by the model itself, from the read-margin model's equations and the coefficients fitted at the corner.

## Ports

| Port | Type | Function |
|---|---|---|
| VDD | real input | supply in volts; VDD - VSS is the cell supply of the read-margin equations |
| VDDC | real input | always-on supply; the model takes it as a port only |
| VSS | real input | ground in volts |
| CLK, RST_N, PD | logic input | to the sequencer, as on the macro |
| CE, WE, A[3:0], D[15:0] | logic input | access, sampled at the rising edge of CLK |
| Q[15:0] | logic output | read data, 0 while ISO is high |
| READY | logic output | the sequencer's READY |

The internal signals that benches read are listed in the table below. Times are in seconds and currents in amperes.

| Signal | Content |
|---|---|
| HDR_B, FTR, ISO | the sequencer's switch and isolation outputs |
| t_bitline, t_access_wordline, t_access_clock | composed read times |
| t_wake | time from the PD fall that requested the last wake to the end of the first read after it |
| i_retention, i_always_on | VDD and VDDC current in settled sleep |
| vssa_sleep | settled sleep VSSA, solved from the sleep sweeps |
| i_cell_leak, i_column_leak, i_clamp_sleep, i_footer_sleep | one cell's and one column's bitline paths' VDD current, and the clamp's and footer's currents, at vssa_sleep |
| margin_mean, margin_sigma, margin_m4s | read margin of the per-cell minimum at the present supply, in volts |
| read_fail, sense_fail | read-failure flags |
| access_taken | an access was taken at the last rising edge |
| access_measured, switches_measured, retention_measured, always_on_measured | 1 where the parameter file gives numbers for the read, the switches' settling, the VDD sleep current and the VDDC sleep current (see Parameter file) |

## Operation

An access is taken at a rising edge of CLK while READY is high and CE is high. READY is sampled before the edge, so the sequencer's step at the same edge does not affect the decision. A write stores D in word A at the edge. A read makes Q unknown at the edge and drives the word one access time later. While ISO is high, Q is forced to 0 and the sense amplifier's output latch is cleared, so Q reads 0 after a wake until the first read. A reset or an ISO rise during a read drops the read. An unknown CE, WE or A at a taken edge makes every word unknown.

## Equations

| Figure | Composition |
|---|---|
| bitline time | t_bitline = c_bitline v_split / i_cell_read |
| read access from the wordline (the access row's figure) | t_access_wordline = t_sense_enable + t_sense_output |
| read access from CLK | t_access_clock = t_decode_wordline + t_access_wordline |
| sense failure | sense_fail when t_bitline > t_sense_enable |
| start of a read | the later of its edge, the FTR rise plus t_footer_on and the HDR_B fall plus t_header_on |
| Q valid | start of the read plus t_access_clock |
| sleep VSSA | vssa_sleep solves 256 I_cell,VSSA(V) + 16 I_paths,VSSA(V) = I_clamp(V) + I_footer(V) |
| retention current at the VDD pin | i_retention = 256 I_cell,VDD(vssa_sleep) + 16 I_paths,VDD(vssa_sleep) + i_header_off |
| always-on current at the VDDC pin | i_always_on = i_always_on_leak |

SAE is fired by the timing block's delay chain, whatever split the bitlines have reached, so the bitline term does not add to the access time. It sets the split at sense enable instead, and a cell that needs longer than the chain for the split that the sense amplifier needs is a sense failure.

Wake follows the sequencer's edges. With PD falling a time d after an edge, the footer turns on at the first edge, the header at the second, ISO falls at the third and the first read is taken at the fourth. When both switches settle within their cycles, the wake time is 4 T - d + t_access_clock for a clock period T. A switch that settles later delays the first read by the excess.

The footer and the clamp return the array's current to VSS. Their currents set the sleep VSSA, and with it the cells' leakage, but add nothing at the VDD pin. Each current I(V) is a column of the sleep sweep file (see Sleep sweep file), taken linearly between its rows. VSSA settles where the current that the 256 cells and the 16 columns' bitline paths put into VSSA falls to what the clamp and the footer carry away: the model finds the first row at which that balance turns negative and solves the step before it linearly. A balance already negative at VSSA = 0 gives 0 V (a footer that carries everything), and one that never turns negative within the sweep gives no VSSA, and the retention current is then not a number.

## Read margin

The model computes the read margin with SystemVerilog functions that follow model/margin.py's `predict` step for step. The cell supply is VDD - VSS and the array source is at vssa_read. They follow `predict` for a fit without a ladder: the parameter file holds the reference's single set, not the overdrive knee and the coefficients at several supplies that margin_model now fits (design note Read-margin model away from the corner's supply).

| Step | As in margin.py |
|---|---|
| read voltage | equation 8 with the cell supply VDD - VSSA and the pull-down's body slope |
| trip voltage | equation 10 with a5 VSSA |
| each side | trip minus read, with the second-order mean shift of the read voltage, and its coefficients on the six threshold deviations |
| the two sides | sigma and correlation from the coefficients and the threshold sigmas |
| per-cell minimum | density P1 + P2 on 20001 points from 10 sigma below the lower mean to 10 sigma above the higher, trapezoid sums for mean and sigma |

The Gaussian tail comes from the complementary error function of "Numerical Recipes", section 6.2 (erfcc), whose fractional error is below 1.2e-7. The model's mean and sigma agree with margin.py's to 0.1 uV in the tests.

read_fail is set where the supply is below the end of equation 8's range, max(vth_ax, vth_n + body_n vssa_read) + vssa_read + 20 mV, or where mean minus 4 sigma is at or below zero. This is the rule of `supply_floor`, which returns the end of the range as the floor when the margin is still positive there, as it is at every corner of the macro (failure note The read-margin model finds no supply floor). The flag is computed again whenever VDD or VSS changes, each change is printed, and every read taken while it is set returns an unknown word.

## Parameter file

The file is given by the plusarg `+params=FILE`. Each line is `name = number` in SI units, a `#` starts a comment, and blank lines are skipped. A number is a decimal with an optional exponent (`1.5e-9`, `-0.375`); units and expressions are refused. Every name must be given exactly once.

| Name | Unit | Meaning | Measured by |
|---|---|---|---|
| t_decode_wordline | s | CLK 50 % to WL 50 % | access: decode_wordline |
| t_sense_enable | s | WL 50 % to SAE 50 % | access: decode_wordline |
| t_sense_output | s | SAE 50 % to Q 50 % at the pin | access: sense_output |
| c_bitline | F | one bitline with its 16 cells | access: the extracted column's capacitors |
| i_cell_read | A | bitline current of a cell being read, WL and BL at VDD | access: cell_read |
| v_split | V | bitline split that the sense amplifier needs, five offset sigmas | access: sense_offset_sensitivity |
| t_footer_on | s | FTR 50 % to VSSA below 20 mV, from the sleep VSSA | access: footer_on |
| t_header_on | s | HDR_B 50 % to VDDP within 1 % of its value two cycles later | access: header_on |
| i_header_off | A | header off current with VDDP at 0 | access: sleep_sweep |
| i_always_on_leak | A | VDDC current of the sequencer and the switch driver in sleep, with the gate current that ISO draws through the clamps and pull-downs it holds on | access: always_on |
| margin_k | | k of equation 8 | access and model: margin_bench.characterise |
| margin_a1 to margin_a5 | | a1 to a4 of equation 10, a5 for VSSA | access and model: margin_bench.characterise |
| vth_p, vth_n, vth_ax | V | threshold magnitudes of pull-up, pull-down and access | access and model: margin_bench.characterise |
| sigma_p, sigma_n, sigma_ax | V | threshold mismatch sigmas, from the kit's A_VT | access and model: margin_bench.characterise |
| body_n | | pull-down threshold rise per volt of source bias | access and model: margin_bench.characterise |
| vssa_read | V | VSSA peak during a read of a whole word | access: sense_output; model: the 25 mV bound of row read_vssa_peak |

The times, c_bitline, i_cell_read, v_split, margin_k and the thresholds and sigmas must be above zero, the leakage currents and vssa_read at least zero.

A bench that does not run a parameter's deck writes the word `unmeasured` in place of its number, for the first ten names only. The model then composes nothing from it, and says so once at time 0:

| Unmeasured | What the model does |
|---|---|
| any of t_decode_wordline to v_split | t_bitline, t_access_wordline and t_access_clock are not a number, sense_fail is unknown, and a read stops the simulation with `$fatal`; writes and the read-failure flag still work |
| t_footer_on or t_header_on | a read is timed from its edge, as if the switches had settled, and t_wake is not a number |
| i_header_off | i_retention is not a number |
| i_always_on_leak | i_always_on is not a number |

A composed figure that is not a number prints as `nan`, so no reader can take it for zero. The read-failure flag's coefficients (margin_k to vssa_read) must always be numbers.

Anything else in the file stops the simulation with `$fatal` and a message that names the file:

| Fault | Message |
|---|---|
| no plusarg | no parameter file; give +params=FILE |
| file missing | cannot open parameter file FILE |
| no `=`, or more than one | FILE line N: expected 'name = number' |
| not a name, or not a number | FILE line N: "TEXT" is not a parameter name, or is not a number in SI units |
| unknown name | FILE line N: unknown parameter NAME |
| name given twice | FILE line N: NAME already given on line M |
| value out of range | FILE line N: NAME must be above zero, or must not be negative |
| a flag coefficient unmeasured | FILE line N: NAME must be measured, since the read-failure flag needs it |
| name missing | FILE has no line for NAME |
| a read with an access parameter unmeasured | a read at T ns needs NAMES, which FILE marks unmeasured |

## Sleep sweep file

The sleep currents against VSSA are given by the plusarg `+sleep=FILE`, which the access bench writes from its sleep_sweep deck. Each line holds seven numbers in SI units, `#` starts a comment and blank lines are skipped. Without the plusarg the model has no sleep VSSA and its retention current is not a number.

| Column | Content |
|---:|---|
| 1 | VSSA (V), 0 on the first row and rising from row to row |
| 2, 3 | one bitcell's current from VDD (its bitlines' with it) and into VSSA |
| 4, 5 | one column's bitline paths (precharge, write driver, sense amplifier): current from VDD and into VSSA, the second of either sign |
| 6, 7 | the clamp's and the footer's current out of VSSA |

A line that is not seven numbers, a first VSSA other than 0 or one that does not rise, a negative current other than column 5, fewer than two rows or more than 201, and a file that cannot be opened each stop the simulation with `$fatal` and a message that names the file and line.

## Benches

Two command benches of signoff/dubhe.toml run the model at every corner. Each writes its parameter file, model.params, into its run folder; signoff runs each once per corner and supplies the corner's header (with the [spice] options, `klu method=gear itl4=100`, and any `.param` of a row's `at` conditions) and a netlist of the cells in the bench's `cell`. Benches share no results, so each measures what it uses itself.

| Bench | Command | Simulates | Figures for rows |
|---|---|---|---|
| access | python3 model/access_bench.py | benches/access.sp on the whole macro, the block decks below, the model's wake, read and sleep currents in Icarus | t_access_ns (read_access, access_crossing_hot_low), split_mv (sense_split), vssa_read_mv (read_vssa_peak), vddp_droop_pct (vddp_read_droop), model_error_pct (model_access), model_wake_ns, model_retention_na, model_vssa_sleep_mv, model_always_on_na, t_footer_on_ns and t_header_on_ns (the model's rows and goals, see Sleep terms against the benches) |
| model | python3 model/model_bench.py | the bitcell's margin fit, the model's read-failure flag in Icarus | floor_misses (model_floor) |

### Access bench

model/access_bench.py runs, in order, the block decks of the model's read, the sleep decks (model/sleep_decks.py), the model in Icarus, and benches/access.sp, each in its run folder with the corner's header and netlist, and prints the access deck's figures with the model's error against them. The hand-written levels (array, decoder, isolation and top) are read from spice/ and written to levels.spice without spice/dubhe_column.sp, since the extracted column stands in its place. Its `cell` lists the leaves, the sequencer's netlist, the extracted column, and the kit cells that the decks and the hand-written levels instance directly. A failed deck, a missing figure, a failed measure or a model run that stops makes the bench exit with a message and no figures.

| Deck | Circuit and stimulus | Measures, and the parameters they give |
|---|---|---|
| cell_read | one bitcell, WL high from a kit buffer, BL and BLB held at VDD, q at 0, operating point | read_current: the current out of BL (i_cell_read) |
| sense_offset_sensitivity | one extracted column with its bitlines on DC sources and SAE through a kit buffer; a binary search of 11 runs within 100 mV for the split at which the latch's decision changes, as drawn, then 8 runs within 10 mV of the drawn offset with each pair's device on the BL side (input, latch NMOS, latch PMOS) shifted by its role's threshold sigma on delvto; each run is 2 ns at 5 ps steps (with 20 ps steps the decisions near balance moved by more than 0.1 mV) | offset_drawn and the three shifted offsets, each to 0.1 mV; v_split = abs(offset_drawn) + 5 sqrt(sum of 2 (offset_role - offset_drawn)^2). A latch still undecided after 2 ns (outputs less than half the supply apart) decides by its sign; the bench fails if an input more than 0.5 mV from the offset found left it undecided. At ss a split 0.04 mV from balance left it 64 mV apart |
| thresholds, fit, ladder | margin_bench.characterise at the corner's supply | margin_k to body_n |
| decode_wordline | clock buffer, timing block, isolation gates, write-data gate and decoder, with the 16 extracted columns, the power switch (header and footer on) and the Q pin loads; reads of word 15 (ones) and word 14 (zeros) at 20 ns and 40 ns | clock_to_wordline: CLK pin 50 % to WL 50 % (t_decode_wordline); wordline_to_sense: WL 50 % to SAE 50 % (t_sense_enable); the slower of the two reads each |
| sense_output | the same array read through the decoder and isolation gates, whose inputs (AL, WLEN, PCHR, SAE) come from kit buffers. SAE's source leads WLEN's as the timing block's outputs did in decode_wordline, and the deck runs again if SAE lands more than 20 ps from t_sense_enable after WL | sense_to_output: SAE 50 % to the last of the 16 Q pins at 50 %, the slower read (t_sense_output); vssa_read_peak: VSSA's peak during both reads (vssa_read) |
| sleep_sweep | one bitcell, one column's bitline paths (precharge, write driver and sense amplifier leaves) and the power switch, each in its sleep state (BL and BLB at VDD through the precharge, every wordline and control low, ISO at VDDC, VDDP at 0, HDR_B at VDDC, FTR low) on ammeters of its own, their VSSA nodes swept together from 0 to 0.8 V in 10 mV steps | the model's sleep sweep file (columns in Sleep sweep file); the footer by its device probe, found in the switch's netlist by its nets (gate FTR, drain VSSA), and the clamp as the rest of the switch's VSSA current; the header's current from VDD (i_header_off) |
| vssa_charge | one extracted column from an operating point at the model's sleep VSSA, VSSA ramped to 0 in 2 ns with VDDP at 0 and ISO high, the cells in a checkerboard | the charge that leaves VSSA; 16 times it over the sleep VSSA is the footer deck's load |
| vddp_charge | the clock buffer, the timing block, the decoder and the write clock's gate on one VDDP source, one extracted column and one write-data delay cell on another, both ramped from 0 to VDD in 2 ns with ISO high and VSSA at 0 | the charge from each source; the first plus 16 times the second, over VDD, is the header deck's load. The switch's own decoupling is not in it, since the header deck instances the switch |
| footer_on | the power switch and the macro's footer driver (copied from dubhe_retain), its input rising through an sg13g2_buf_1 on VDDC as the sequencer's output does, VSSA on the charge of vssa_charge, started at the sleep VSSA, HDR_B high | footer_settle: FTR 50 % to VSSA below 20 mV (t_footer_on); a footer that takes VSSA there before FTR's 50 % point, from a sleep VSSA just above 20 mV, gives 0 |
| header_on | the power switch with its decoupling and the macro's header driver, its input falling through an sg13g2_buf_1 on VDDC, VDDP on the charge of vddp_charge, started at 0, FTR high | header_settle: HDR_B 50 % to VDDP within 1 % of its value two cycles after the edge (t_header_on) |
| always_on | the sequencer's netlist with RST_N released at 5 ns, PD high and CLK low, so that it sits in state 0; the switch driver, the power switch, the isolation's gates and clamps, the decoder, the timing block on ISO_B and one extracted column, on VDDP at 0 and VSSA at the sleep VSSA | VDDC's current averaged over the last 5 ns of 20, plus fifteen times the current into the column's ISO pin (i_always_on_leak); the bench fails unless ISO is high and FTR low |
| access | benches/access.sp less its title, its include of the top level and any `.param` that the header sets | the access deck's figures (below) |

c_bitline is the sum of the extracted column's capacitors on BL, or on BLB where that is larger. The two read decks start from initial conditions, with every cell's state and the bitlines precharged, and carry breakpoints every 0.1 ns for their first 5 ns, without which ngspice once stopped with too small a time step on VDDP 2 ns into a read deck. The Q pin loads of the block decks scale with load_scale as the access deck's do. The decks follow the hand-written levels: the array and the column are instanced by port name from their .subckt lines, and the kit gates that make the array's write-data clock, ISO and ISO_B are copied from dubhe_retain (in the working tree of 2026-12-26 an sg13g2_or2_2 on CLK and WEN_I, and an sg13g2_buf_8 and an sg13g2_inv_2 on the sequencer's ISO_S, which the decks drive in its place).

The model runs twice in its testbench (model/model_bench_tb.sv). The first run has the sleep sweep file and t_footer_on, t_header_on, i_header_off and i_always_on_leak unmeasured, and gives the sleep VSSA that the charge, footer and always-on decks start from. The second has every parameter. The testbench releases RST_N with PD high, lets PD fall 0.1 ns after an edge, as the wake bench does, and offers a read at the fourth edge after it, the first that READY allows: the model's wake time runs from the PD fall to the end of that read. It then waits four cycles, writes a5c3 into word 15 and reads it back at the corner's supply. The model's access time is the read's CLK to Q less t_decode_wordline, and it must equal the model's own t_access_wordline.

| Figure | Content |
|---|---|
| t_access_ns | access deck: WL 50 % to the last Q of 16 at 50 %, the slower of the two reads |
| split_mv | access deck: the smallest BL - BLB of the 16 columns at SAE 50 %, the smaller of the two reads |
| wl_to_sae_ns | access deck: WL 50 % to SAE 50 %, the slower read |
| vssa_read_mv | access deck: VSSA's peak over each read's cycle, the higher of the two |
| vddp_min_mv, vddp_droop_pct | access deck: VDDP's lowest point over each read's cycle, the lower of the two, and its drop below VDD as a share of VDD |
| model_error_pct | abs(model_access_ns - t_access_ns) / t_access_ns x 100 (row model_access, at most 15 %) |
| model_access_ns | the model's read access from WL |
| t_decode_wordline_ns to v_split_mv, model_vssa_read_mv | each block parameter, in the unit of its name |
| sense_split_mv, sense_offset_sigma_mv, sense_offset_drawn_mv, sense_offset_undecided | the split at SAE in sense_output, the sense amplifier's offset sigma and drawn offset, and the searches' runs that left the latch undecided |
| model_wake_ns, model_retention_na, model_always_on_na, model_vssa_sleep_mv | the model's wake time, VDD and VDDC sleep currents and sleep VSSA |
| model_cell_leak_na, model_column_leak_na, model_clamp_na, model_footer_na | the model's terms at its sleep VSSA |
| t_footer_on_ns, t_header_on_ns, i_header_off_na | the footer's and header's settling and the header's off current, as the parameter file gives them |
| c_vssa_pf, c_vddp_pf, sleep_decks_s | the footer and header decks' loads, and the six sleep decks' run time together |
| transistor_deck_s, run_s | the access deck's run time and the bench's |

### Access deck

benches/access.sp, typed out by benches/stimulus.py (access_bench and write_access), is the shortest deck that reads a 1 and then a 0 at the far word in all 16 columns. The far word is row 15: the drawn column stacks its rows upward from the sense amplifier (layout/dubhe_column.tcl), so row 15 is the cell farthest from it along the bitlines. Every cell starts from `.ic`, the far word holding ones and every other word zeros, so the other 15 cells of each column leak against the read of the 1, and no write is needed before it.

| Edge (ns) | Cycle |
|---|---|
| before 40 | RST_N rises at 20.3 ns, with the sequencer in state 0 since time 0 |
| 40, 60, 80 | the sequencer climbs to state 3: footer on, header on, ISO off and READY |
| 100 | read of word 15: ffff |
| 120 | write of 0000 into word 15 |
| 140 | read of word 15: 0000 |
| 160 | end |

Every input changes 0.3 ns after a rising edge (design review R1). The deck writes access_waveforms.txt (CLK, WL15, SAE, BL0, BLB0 and Q0) for the datasheet's access plot. It replaces a deck of 280 ns that wrote words 5 and 10 and read them three times.

### Floor check

model/model_bench.py fits the read-margin model with margin_bench.characterise at the corner, writes a parameter file with the fit, vssa_read at the 25 mV bound that margin_model and read_margin use (SIGNOFF_VSSA where a row sets it), and every other name unmeasured, and runs the model's testbench with `+points`: RST_N stays low, no access is made, and VDD is set in turn to ten supplies, 1, 2, 5, 10 and 100 mV on each side of `supply_floor` of margin.py. At each it compares the model's read_fail with margin.py's verdict, which is a failure below the floor where the floor is the end of equation 8's range, and otherwise where `predict` gives mean minus 4 sigma at or below zero or refuses the supply for want of overdrive. It simulates no array, so its floor is the one that margin_model prints.

| Figure | Content |
|---|---|
| floor_misses | supplies where the model's read_fail and margin.py disagree (row model_floor, 0) |
| floor_mv, floor_at_model_limit, floor_points | the floor, 1 where it is the end of equation 8's range, and the number of supplies |
| vssa_read_mv | the VSSA that the floor is taken at |
| run_s | the bench's run time |

### Sleep terms against the benches

The model's wake time is mostly whole clock cycles (4 T less the PD offset, plus the access), and its retention current moves little with a wrong VSSA, so neither figure shows a wrong sleep term. Each term is compared instead with the figure of the whole-macro bench in the same sign-off run, through project rows (reported, not bounded) and goals in signoff/dubhe.toml:

| Goal | Model's row | Bench's row | Bound |
|---|---|---|---|
| model_sleep_vssa_error_mv | model_sleep_vssa (access.model_vssa_sleep_mv, ff) | retention_sleep_vssa (retention.vssa_mv, ff) | at most 20 mV apart |
| model_retention_error_pct | model_retention_ff (access.model_retention_na, ff) | retention_current (retention.i_retention_na, ff) | within 15 % |
| model_always_on_error_pct | model_always_on_ff (access.model_always_on_na, ff) | sleep_current_vddc (retention.i_vddc_na, ff) | within 15 % |
| model_footer_error_pct | model_footer_settle (access.t_footer_on_ns, ss) | wake_footer_settle (wake.t_footer_settle_ns, ss) | within 20 % |
| model_header_error_pct | model_header_settle (access.t_header_on_ns, ss) | wake_header_settle (wake.t_header_settle_ns, ss) | within 20 % |

The wake bench takes the footer's settling from FTR 50 % to VSSA below 20 mV and the header's from HDR_B 50 % to VDDP within 1 % of its value at the first read's edge, the definitions of t_footer_on and t_header_on. The rows model_wake_time and model_retention print the model's wake time and retention current at every corner.

### Results

`signoff sim signoff/dubhe.toml access --corner C -j 1` for C in tt, ss and ff, on the working tree of commit 1a9fdde (the circuits and benches of every later commit), on the extracted column, 2026-12-27. With `--corner`, each also ran the conditions of row access_crossing_hot_low (1.08 V, 70 C, output loads 0.7) at its corner. Six to ten other simulations shared the eight cores throughout, so the run times are those of a loaded machine. sf and fs were not run by hand; the CI run gives them.

| Figure | tt | tt, 1.08 V, 70 C, loads 0.7 | ss | ss, 1.08 V, 70 C, loads 0.7 | ff | ff, 1.08 V, 70 C, loads 0.7 |
|---|---:|---:|---:|---:|---:|---:|
| t_access_ns | 1.353 | 1.754 | 2.099 | 2.198 | 1.039 | 1.441 |
| model_access_ns | 1.383 | 1.773 | 2.15 | 2.192 | 1.026 | 1.436 |
| model_error_pct | 2.197 | 1.045 | 2.441 | 0.2666 | 1.261 | 0.3594 |
| split_mv | 1167.5 | 1047.8 | 1030.4 | 1044.1 | 1263.4 | 1044.7 |
| wl_to_sae_ns | 0.7579 | 0.9653 | 1.029 | 1.143 | 0.635 | 0.8083 |
| vssa_read_mv | 11.83 | 10.9 | 8.294 | 8.846 | 16.76 | 12.89 |
| vddp_droop_pct | 7.89 | 7.754 | 7.225 | 7.503 | 8.457 | 8.029 |
| t_decode_wordline_ns | 0.7595 | 0.9731 | 1.235 | 1.231 | 0.5419 | 0.7763 |
| t_sense_enable_ns | 0.7486 | 0.9564 | 1.04 | 1.131 | 0.619 | 0.8073 |
| t_sense_output_ns | 0.6344 | 0.8161 | 1.109 | 1.061 | 0.407 | 0.6288 |
| c_bitline_ff | 9.164 | 9.164 | 9.164 | 9.164 | 9.164 | 9.164 |
| i_cell_read_ua | 53.77 | 38.24 | 29.71 | 29.01 | 78.27 | 48.13 |
| v_split_mv | 26.02 | 25.13 | 21.11 | 23.41 | 29.1 | 26.78 |
| model_vssa_read_mv | 11.98 | 11.02 | 8.34 | 9.009 | 16.83 | 13 |
| sense_offset_sigma_mv | 4.647 | 4.548 | 3.841 | 4.243 | 5.204 | 4.857 |
| model_wake_ns | 82.04 | 82.65 | 83.28 | 83.32 | 81.47 | 82.11 |
| model_vssa_sleep_mv | 377.0 | 318.6 | 484.2 | 368.1 | 413.8 | 391.3 |
| model_retention_na | 1.72 | 8.289 | 0.1166 | 1.227 | 54.54 | 48.55 |
| model_cell_leak_na | 0.003603 | 0.0176 | 0.0001622 | 0.001827 | 0.1325 | 0.1178 |
| model_column_leak_na | 0.03302 | 0.1045 | 0.004368 | 0.02469 | 0.5552 | 0.4738 |
| model_clamp_na | 0.2226 | 0.5117 | 0.01741 | 0.07999 | 10.08 | 7.695 |
| model_footer_na | 0.5561 | 3.847 | 0.005322 | 0.3422 | 22.66 | 21.93 |
| i_header_off_na | 0.2694 | 2.111 | 0.005229 | 0.3642 | 11.74 | 10.8 |
| model_always_on_na | 9.402 | 35.08 | 1.121 | 4.222 | 297.4 | 232.4 |
| t_footer_on_ns | 0.0947 | 0.1141 | 0.1492 | 0.1391 | 0.07883 | 0.1076 |
| t_header_on_ns | 12.08 | 14.55 | 14.73 | 16.04 | 10.2 | 12.74 |
| c_vssa_pf | 1.075 | 1.076 | 1.063 | 1.071 | 1.079 | 1.077 |
| c_vddp_pf | 1.765 | 1.783 | 1.738 | 1.758 | 1.808 | 1.811 |
| sleep_decks_s | 19 | 19 | 17 | 18 | 17 | 15 |
| transistor_deck_s | 232 | 251 | 235 | 243 | 223 | 209 |
| run_s | 437 | 476 | 460 | 476 | 439 | 435 |

The sleep decks took 15 to 19 s a corner together in these runs and 19 to 23 s in the CI run of fb7d716, within the minute that the plan gives them. The model's sleep terms against the benches in the CI run of fb7d716 (2026-12-27, SIGNOFF PASS), whose access runs gave the same model figures as the runs above:

| Term | Model | Bench | Difference | Goal |
|---|---:|---:|---:|---|
| sleep VSSA at ff | 413.8 mV | 412.5 mV (retention) | 1.27 mV | at most 20 mV |
| retention current at ff | 54.54 nA | 53.55 nA (retention) | 1.86 % | within 15 % |
| VDDC current at ff | 297.4 nA | 295.96 nA (retention) | 0.48 % | within 15 % |
| footer, FTR 50 % to VSSA below 20 mV, ss | 0.149 ns | 0.171 ns (wake) | 12.87 % | within 20 % |
| header, HDR_B 50 % to VDDP within 1 % of final, ss | 14.73 ns | 15.42 ns (wake) | 4.47 % | within 20 % |

The model's footer settles 22 ps early: its VSSA load is the charge of one column taken over a 2 ns ramp, times sixteen, as one linear capacitance, where the macro's sixteen columns discharge together through the VSSA wiring in about 0.17 ns.

A model whose VDDP load leaves out the decoupling misses its goal. In a copy of the working tree whose header deck instanced the power switch without its decoupling device (XMdecap, 1000 um by 1 um), `signoff sim signoff/dubhe.toml access --corner ss -j 2` gave t_header_on 2.166 ns against the wake bench's 15.42 ns, 86 % short, while the model's wake time stayed at 83.28 ns, since the header settles long before the read two cycles later either way. The goal model_header_error_pct (at most 20 %) fails there.

`signoff sim signoff/dubhe.toml model --corner tt -j 1` gave floor_misses 0 of 10, floor_mv 504.08 (the end of equation 8's range at VSSA 25 mV), in 10.3 s (13 s with the sign-off's set-up); at ss, 0 of 10 at 576.47 mV in 17.6 s.

## Running

Icarus 13 refuses the sequencer's RTL, because it requires an explicit cast for the enum-valued conditional assignments of the next-state logic ("This assignment requires an explicit cast"). The RTL is therefore read by Yosys' read_slang, the synthesis flow's own frontend, and written out as plain Verilog, which Icarus compiles after the model. benches/sequencer_bench.py does this for the sequencer bench and the tests. By hand:

```
yosys -q -p "read_slang rtl/dubhe_sequencer.sv; proc; opt_clean; write_verilog -noattr build/dubhe_sequencer.v"
iverilog -g2012 -s model_tb -o build/model_tb.vvp tests/model_tb.sv rtl/dubhe_retain_model.sv build/dubhe_sequencer.v
vvp -n build/model_tb.vvp +params=tests/cases/model_round.params +sleep=tests/cases/model_round.sleep
```

`python3 -m pytest -q tests/test_model.py` runs the model's tests (63 cases, about 35 s):

| Test | What it checks |
|---|---|
| the round case by hand | access, wake and retention of tests/cases/model_round.params and model_round.sleep against hand figures (CLK to Q 3.4 ns, WL to Q 2.4 ns, wake 83.3 ns, sleep VSSA 256 mV, retention 37.6 nA), Q unknown from the edge, Q 0 in sleep |
| each term | each of the ten block parameters changed alone, with the figures that it must move and one that it must not |
| each sleep sweep | each current column of the sleep file scaled or offset alone: the VSSA and retention current by hand, a footer that carries everything (VSSA 0), a clamp that carries nothing (no VSSA, retention not a number), a negative paths current, and no sleep file |
| bad sleep files | six, numbers and columns wrong, VSSA not starting at 0 or not rising, a negative clamp current and a single row; and a missing file |
| wake against the clock | a 30 ns period and PD falling 5 ns after the edge |
| sense failure | a bitline time of 1.95 ns and 2.05 ns against SAE at 2 ns |
| margin against margin.py | mean, sigma and mean minus 4 sigma at 0.9, 1.2 and 1.32 V, for margin_model's fit at tt and for wide sigmas |
| both sides of the floor | 2 mV below and above margin.py's supply_floor, where the floor is the end of the range (tt fit) and where it is a zero of the margin (wide sigmas, 0.862 V) |
| the flag follows the supply | a read at 1.2 V, then VDD lowered below the floor and one more read |
| bad files | a missing file, no plusarg, and the six files of tests/cases that must stop the model |

`python3 -m pytest -q tests/test_model_bench.py` runs the two benches' own tests (76 cases, about 13 s). They simulate no transistor; a few run the model in Icarus and one deck of ngspice sources:

| Test | What it checks |
|---|---|
| parameter file | the writer's names against the model's parameter_name list and its unmeasured names against the model's, each value written once and read back, unmeasured names written as such, and a missing, unknown, non-numeric or negative figure, or an unmeasured flag coefficient, refused |
| floor points | points on both sides within 10 mV and at 100 mV of the floor, and a floor with no room below refused |
| margin verdict | margin.py's verdict 2 mV and 100 mV on each side of the floor, at the end of the range (tt fit) and at a zero of the margin (wide sigmas) |
| floor misses | agreeing flags give 0, two flipped flags give 2, and a missing flag fails |
| the model with unmeasured parameters | the floor check on the fit alone (both cases, no misses), a read with the sleep parameters unmeasured (2.4 ns from WL), a read with the access parameters unmeasured stopped, an unmeasured sigma stopped |
| extracted column | the bitline capacitance of the larger side, a column with no capacitors refused, and the sense amplifier's devices found by their nets |
| the model's read | the access time from the read, and a wrong word, a delayed read or a missing figure refused; the error against the transistors above and below, and a transistor time that is not above zero refused |
| split needed | v_split by hand from four offsets, with both signs, and an undecided latch or a search at its span refused |
| the access deck as run | the title, include and end left out, the header's load_scale taking the deck's place, one include of the macro required |
| the access deck's measures | its control section on ngspice sources with the deck's node names: t_access_ns, split_mv, wl_to_sae_ns, vssa_read_mv, vddp_min_mv and vddp_droop_pct by hand, with the worse read first and then second and a larger VSSA peak and VDDP dip in the write's cycle that must not count; a Q that never falls fails the deck |

`python3 -m pytest -q tests/test_sleep_decks.py` runs the sleep decks' own tests (31 cases, about 2 s):

| Test | What it checks |
|---|---|
| the switch's devices | the footer and header found by their nets, a thick-oxide footer probed by its own model, a switch without either refused |
| the sweep deck | on stub leaves of resistors with currents known by hand, and a switch of kit devices beside resistors: each column's sign and size, the clamp as the rest of the switch's VSSA current, the header's off current |
| the sweep's file | rows and header read back, a rounding below zero taken as zero, a negative paths current kept, a current into its supply, a missing row or number, other columns, a garbled or missing file and a header current of zero refused |
| the always-on current and the footer's time | fifteen more columns' ISO current added by hand, and a sequencer that is not asleep refused; a footer settled before FTR's 50 % point taken as 0 |
| the switch decks' and the wake bench's measures | their control sections on ngspice sources: footer and header settling by hand at two values each, the wake bench's footer and header settling at two pairs of values |

tests/test_bench_nodes.py checks that every node the access deck names exists in the simulated netlist, that row 15 is the row farthest from the sense amplifier in the layout script, that the deck reads ffff and then 0000 at word 15 with every cell's state set, and that every input changes 0.3 ns after an edge.

## Parameter files in tests/cases

| File | Use |
|---|---|
| model_typical.params | typical figures for the sequencer bench, a copy of the parameter file that the access bench wrote at tt (`signoff sim signoff/dubhe.toml access --corner tt`, 2026-12-27), since the sequencer bench takes no results from the other benches |
| model_round.sleep | round sleep sweeps for the known-answer tests: 0.1 nA a cell from VDD into VSSA, 0.5 nA a column's paths from VDD, a clamp of 100 nA per volt and no footer current |
| model_round.params | round figures for the known-answer tests, with margin_model's fit at tt |
| model_wide_sigma.params | the round figures with wider sigmas and a stronger access device, so that the floor is a zero of the margin |
| model_garbled, model_no_equals, model_unknown_name, model_duplicate_name, model_negative, model_missing_name | files that must stop the model |
| model_bench_column.spice | a few lines in the form of the extracted column, for the access bench's capacitance and device readers |

## Limits

The delays and currents are the block figures at the corner's supply, and VDD moves only the read-margin flag. A read taken before VSSA and VDDP have settled is delayed until they have, not judged for margin, and with the switches' times unmeasured, as in CI, it is not delayed at all. Active supply current and write failures are not modelled. The sleep currents are those of the sweeps' leaves at the corner's temperature (schematic bitcell and bitline paths, not the extracted column), and the footer's and header's loads are the charge of the extracted column and the periphery taken as one linear capacitance each.

The access bench's c_bitline holds only the extracted wire capacitance, not the access devices' junctions or the sense amplifier's and precharge's devices, so t_bitline is short by their share. It feeds only the sense-failure flag, which the split at SAE (about 1.17 V at tt against the 26 mV needed) leaves far from firing.
