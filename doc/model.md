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
| margin_mean, margin_sigma, margin_m4s | read margin of the per-cell minimum at the present supply, in volts |
| read_fail, sense_fail | read-failure flags |
| access_taken | an access was taken at the last rising edge |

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
| retention current at the VDD pin | i_retention = 256 i_cell_leak + 16 i_column_leak + i_header_off |
| always-on current at the VDDC pin | i_always_on = i_always_on_leak |

SAE is fired by the timing block's delay chain, whatever split the bitlines have reached, so the bitline term does not add to the access time. It sets the split at sense enable instead, and a cell that needs longer than the chain for the split that the sense amplifier needs is a sense failure.

Wake follows the sequencer's edges. With PD falling a time d after an edge, the footer turns on at the first edge, the header at the second, ISO falls at the third and the first read is taken at the fourth. When both switches settle within their cycles, the wake time is 4 T - d + t_access_clock for a clock period T. A switch that settles later delays the first read by the excess.

The footer and the clamp return the array's current to VSS. Their currents set the sleep VSSA, and with it i_cell_leak, but add nothing at the VDD pin.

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

| Name | Unit | Meaning | Model bench deck |
|---|---|---|---|
| t_decode_wordline | s | CLK 50 % to WL 50 % | decode_wordline |
| t_sense_enable | s | WL 50 % to SAE 50 % | decode_wordline |
| t_sense_output | s | SAE 50 % to Q 50 % at the pin | sense_output |
| c_bitline | F | one bitline with its 16 cells | the extracted column's capacitors |
| i_cell_read | A | bitline current of a cell being read, WL and BL at VDD | cell_read |
| v_split | V | bitline split that the sense amplifier needs, five offset sigmas | sense_offset_sensitivity |
| t_footer_on | s | CLK to VSSA below 20 mV from the sleep clamp voltage | sleep_wake |
| t_header_on | s | CLK to VDDP within 5 % of VDD | sleep_wake |
| i_cell_leak | A | VDD current of one cell at the settled sleep VSSA | cell_leak |
| i_column_leak | A | VDD current of one column's bitline paths (precharge, sense-amplifier inputs, write driver) in sleep | sleep_wake and cell_leak |
| i_header_off | A | header off current with VDDP at 0 | sleep_wake |
| i_always_on_leak | A | VDDC current of the sequencer, isolation gates and wordline clamps in sleep | sleep_wake |
| margin_k | | k of equation 8 | margin_bench.characterise |
| margin_a1 to margin_a5 | | a1 to a4 of equation 10, a5 for VSSA | margin_bench.characterise |
| vth_p, vth_n, vth_ax | V | threshold magnitudes of pull-up, pull-down and access | margin_bench.characterise |
| sigma_p, sigma_n, sigma_ax | V | threshold mismatch sigmas, from the kit's A_VT | margin_bench.characterise |
| body_n | | pull-down threshold rise per volt of source bias | margin_bench.characterise |
| vssa_read | V | VSSA peak during a read of a whole word | sense_output |

The times, c_bitline, i_cell_read, v_split, margin_k and the thresholds and sigmas must be above zero, the leakage currents and vssa_read at least zero. Anything else in the file stops the simulation with `$fatal` and a message that names the file:

| Fault | Message |
|---|---|
| no plusarg | no parameter file; give +params=FILE |
| file missing | cannot open parameter file FILE |
| no `=`, or more than one | FILE line N: expected 'name = number' |
| not a name, or not a number | FILE line N: "TEXT" is not a parameter name, or is not a number in SI units |
| unknown name | FILE line N: unknown parameter NAME |
| name given twice | FILE line N: NAME already given on line M |
| value out of range | FILE line N: NAME must be above zero, or must not be negative |
| name missing | FILE has no line for NAME |

## Model bench

The command bench `model` (model/model_bench.py, a [[bench]] of signoff/dubhe.toml) measures the parameters at one corner from block decks of the project's own netlists, writes them to model.params in its run folder, runs the model in Icarus, and simulates the transistors' access time. signoff runs it once per corner and supplies the corner's header and a netlist of the cells named in the bench's `cell`: the leaves, the sequencer's netlist, the extracted column, and the kit cells that the decks and hand-written levels instance. The hand-written levels (array, decoder, isolation and top) are read from spice/ and written to levels.spice without spice/dubhe_column.sp, since the extracted column stands in its place. A failed deck, a missing figure or a model run that stops makes the bench exit with a message and no figures.

Each deck runs its block with its next stage as the load, and drives it with PWL sources of 100 ps edges through kit buffers, as the whole-macro benches do. The two read decks start from initial conditions, with every cell's state and the bitlines precharged. sleep_wake and the bitcell decks start from an operating point.

| Deck | Circuit and stimulus | Measures, and the parameters they give |
|---|---|---|
| decode_wordline | clock buffer, timing block, isolation gates and decoder, with the 16 extracted columns, the power switch (header and footer on) and the Q pin loads; reads of word 5 and word 10 at 20 ns and 40 ns | clock_to_wordline: CLK pin 50 % to WL 50 % (t_decode_wordline); wordline_to_sense: WL 50 % to SAE 50 % (t_sense_enable); the slower of the two reads each |
| sense_output | the same array read through the decoder and isolation gates, whose inputs (AL, WLEN, PCHR, SAE) come from kit buffers. SAE's source leads WLEN's as the timing block's outputs did in decode_wordline, and the deck runs again if SAE lands more than 20 ps from t_sense_enable after WL | sense_to_output: SAE 50 % to the last of the 16 Q pins at 50 %, the slower read (t_sense_output); vssa_read_peak: VSSA's peak during both reads (vssa_read) |
| cell_read | one bitcell, WL high from a kit buffer, BL and BLB held at VDD, q at 0, operating point | read_current: the current out of BL (i_cell_read) |
| sleep_wake | sequencer, power switch, timing block, isolation gates, decoder and array, the array and the header each on a VDD source of its own. RST_N is held low for the first 10 ns, so the sequencer is in state 0, then PD falls: the footer turns on at the next edge and the header at the one after | array_current, header_current and always_on_current: the array's VDD, the header's VDD and VDDC, averaged over 5 ns to 10 ns (i_header_off, i_always_on_leak); vssa_sleep; clock_to_footer_settled: CLK 50 % to VSSA below 20 mV (t_footer_on); clock_to_header_settled: CLK 50 % to VDDP at 95 % of VDD (t_header_on) |
| cell_leak | one bitcell holding its data, VSSA at sleep_wake's vssa_sleep, BL and BLB at VDD, WL low from a kit buffer, operating point | cell_leakage: the VDD current (i_cell_leak) |
| sense_offset_sensitivity | one extracted column with its bitlines on DC sources and SAE through a kit buffer; a binary search of 12 runs for the split at which the latch's decision changes, first as drawn, then with each pair's device on the BL side (input, latch NMOS, latch PMOS) shifted by its role's threshold sigma on delvto | offset_drawn and the three shifted offsets; v_split = abs(offset_drawn) + 5 sqrt(sum of 2 (offset_role - offset_drawn)^2) |

c_bitline is the sum of the extracted column's capacitors on BL, or on BLB where that is larger. i_column_leak is array_current less 256 times i_cell_leak, over 16. The read-margin coefficients, thresholds, sigmas and body slope come from `characterise()` of model/margin_bench.py at the corner's supply.

The sleep deck holds the high node of every cell at VDD while its operating point is found, and releases them at time 0. Without held nodes the operating point put every cell at its metastable point (q and qb both at 1.03 V at tt), and VSSA at 780 mV. VSSA does not move after the release, on its large capacitance, and the deck fails if it moves by more than 1 mV or a cell holds less than half its supply. Started from initial conditions instead, VSSA jumped to 0.87 V at time 0. The transient decks carry breakpoints every 0.1 ns for their first 5 ns and every 50 ps for 4 ns after each sequencer step, without which ngspice stopped with too small a time step on VDDP and HDR_B.

The model's testbench (model/model_bench_tb.sv) releases RST_N with PD high, lets PD fall, waits four cycles after READY, writes a5c3 into word 5 and reads it back at the corner's supply. The model's access time is the read's CLK to Q less t_decode_wordline, and it must equal the model's own t_access_wordline, so a read delayed by the switches fails the bench. The transistors' access time is t_access_ns of benches/access.sp, run in the bench's folder with the corner's header, netlist and levels.spice.

The floor check takes `supply_floor` of margin.py with the fitted coefficients and vssa_read, and sets VDD in the testbench to ten supplies: 1, 2, 5, 10 and 100 mV on each side of the floor. At each it compares the model's read_fail with margin.py's verdict, which is a failure below the floor where the floor is the end of equation 8's range, and otherwise where `predict` gives mean minus 4 sigma at or below zero or refuses the supply for want of overdrive.

| Figure | Content |
|---|---|
| access_error_pct | abs(model_access_ns - transistor_access_ns) / transistor_access_ns x 100 (row model_access, at most 15 %) |
| model_access_ns, transistor_access_ns | the model's and the transistors' read access from WL 50 % |
| floor_misses | supplies where the model's read_fail and margin.py disagree (row model_floor, 0) |
| floor_mv, floor_at_model_limit, floor_points | the floor, 1 where it is the end of equation 8's range, and the number of supplies |
| t_decode_wordline_ns to vssa_read_mv | each block parameter, in the unit of its name |
| model_retention_na | the model's retention current from these parameters |
| sense_split_mv, vssa_sleep_mv, vddp_sleep_mv, sense_offset_sigma_mv, sense_offset_drawn_mv | the split at SAE in sense_output, the settled sleep supplies, and the sense amplifier's offset sigma and drawn offset |

### Results at tt

`signoff sim signoff/dubhe.toml model --corner tt` on commit c828120, 2026-12-26, on the extracted column. The command ran for 17.5 minutes on one thread, 7.5 of them in the access deck and 4.8 in sleep_wake. The other four corners have not been run.

| Figure | tt |
|---|---:|
| access_error_pct | 0.47 % |
| model_access_ns | 1.375 ns |
| transistor_access_ns | 1.369 ns |
| floor_misses | 0 of 10 |
| floor_mv | 490.0 mV, the end of equation 8's range |
| t_decode_wordline | 0.743 ns |
| t_sense_enable | 0.753 ns |
| t_sense_output | 0.622 ns |
| c_bitline | 9.14 fF |
| i_cell_read | 53.8 uA |
| v_split | 26.1 mV (offset sigma 4.65 mV, drawn offset -2.81 mV) |
| t_footer_on | 0.563 ns |
| t_header_on | 8.84 ns |
| i_cell_leak | 3.28 pA |
| i_column_leak | 30.2 pA |
| i_header_off | 0.269 nA |
| i_always_on_leak | 5.51 nA |
| vssa_read | 12.4 mV |
| VSSA in sleep | 371.0 mV |
| model's retention current | 1.59 nA |

## Running

Icarus 13 refuses the sequencer's RTL, because it requires an explicit cast for the enum-valued conditional assignments of the next-state logic ("This assignment requires an explicit cast"). The RTL is therefore read by Yosys' read_slang, the synthesis flow's own frontend, and written out as plain Verilog, which Icarus compiles after the model. benches/sequencer_bench.py does this for the sequencer bench and the tests. By hand:

```
yosys -q -p "read_slang rtl/dubhe_sequencer.sv; proc; opt_clean; write_verilog -noattr build/dubhe_sequencer.v"
iverilog -g2012 -s model_tb -o build/model_tb.vvp tests/model_tb.sv rtl/dubhe_retain_model.sv build/dubhe_sequencer.v
vvp -n build/model_tb.vvp +params=tests/cases/model_round.params
```

`python3 -m pytest -q tests/test_model.py` runs the model's tests (42 cases, about 25 s):

| Test | What it checks |
|---|---|
| the round case by hand | access, wake and retention of tests/cases/model_round.params against hand figures (CLK to Q 3.4 ns, WL to Q 2.4 ns, wake 83.3 ns, retention 37.6 nA), Q unknown from the edge, Q 0 in sleep |
| each term | each of the twelve block parameters changed alone, with the figures that it must move and one that it must not |
| wake against the clock | a 30 ns period and PD falling 5 ns after the edge |
| sense failure | a bitline time of 1.95 ns and 2.05 ns against SAE at 2 ns |
| margin against margin.py | mean, sigma and mean minus 4 sigma at 0.9, 1.2 and 1.32 V, for margin_model's fit at tt and for wide sigmas |
| both sides of the floor | 2 mV below and above margin.py's supply_floor, where the floor is the end of the range (tt fit) and where it is a zero of the margin (wide sigmas, 0.862 V) |
| the flag follows the supply | a read at 1.2 V, then VDD lowered below the floor and one more read |
| bad files | a missing file, no plusarg, and the six files of tests/cases that must stop the model |

`python3 -m pytest -q tests/test_model_bench.py` runs the model bench's own tests (36 cases, about 2 s), which simulate nothing:

| Test | What it checks |
|---|---|
| parameter file | the writer's names against the model's parameter_name list, each value written once and read back, and a missing, unknown, non-numeric or negative figure refused |
| floor points | points on both sides within 10 mV and at 100 mV of the floor, and a floor with no room below refused |
| margin verdict | margin.py's verdict 2 mV and 100 mV on each side of the floor, at the end of the range (tt fit) and at a zero of the margin (wide sigmas) |
| floor misses | agreeing flags give 0, two flipped flags give 2, and a missing flag fails |
| extracted column | the bitline capacitance of the larger side, a column with no capacitors refused, and the sense amplifier's devices found by their nets |
| the model's read | the access time from the read, and a wrong word, a delayed read or a missing figure refused |

## Parameter files in tests/cases

| File | Use |
|---|---|
| model_typical.params | typical figures for the sequencer bench, a copy of the parameter file that the model bench wrote at tt (`signoff sim signoff/dubhe.toml model --corner tt`, 2026-12-26), since the sequencer bench takes no results from the model bench |
| model_round.params | round figures for the known-answer tests, with margin_model's fit at tt |
| model_wide_sigma.params | the round figures with wider sigmas and a stronger access device, so that the floor is a zero of the margin |
| model_garbled, model_no_equals, model_unknown_name, model_duplicate_name, model_negative, model_missing_name | files that must stop the model |
| model_bench_column.spice | a few lines in the form of the extracted column, for the model bench's capacitance and device readers |

## Limits

The delays and currents are the block figures at the corner's supply, and VDD moves only the read-margin flag. A read taken before VSSA and VDDP have settled is delayed until they have, not judged for margin. Active supply current and write failures are not modelled.

The model bench's c_bitline holds only the extracted wire capacitance, not the access devices' junctions or the sense amplifier's and precharge's devices, so t_bitline is short by their share. It feeds only the sense-failure flag, which the split at SAE (1179 mV against the 26 mV needed) leaves far from firing.
