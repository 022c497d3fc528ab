# dubhe-retain datasheet

dubhe-retain is a 16-word by 16-bit single-port SRAM hard macro on IHP SG13G2, built from sg13_lv transistors. It holds a power-management chip's trim and sequencer state through sleep. In sleep an always-on sequencer isolates the periphery, turns the PMOS header off so that the periphery supply VDDP collapses, and turns the NMOS footer off so that a clamp of two diode-connected NMOS in series raises the array source VSSA to about 0.41 V at ff and 70 C (retention runs under Sleep). The bitcells then hold their data on the reduced cell supply VDD - VSSA, and the retention current falls to a few tens of nanoamperes.

The bit column is drawn (see Layout), and every whole-macro figure from the runs named below that postdate it is simulated with sixteen copies of its extracted netlist, which carries the column's own bitline, wordline and supply wiring as capacitance. The decoder, timing block, isolation gates, sequencer and power switch are simulated from their schematic netlists with the kit's models and junction areas. The bitcell benches (read margin, hold margin and the margin model) simulate the bitcell's schematic. Each figure below names its source (model, schematic or extracted column) and the run that made it, and the runs are listed under Runs.

| Item | Value |
|---|---|
| Organisation | 16 words of 16 bits, one port, no column multiplexing |
| Process | IHP SG13G2, sg13_lv devices |
| Supply | VDD and VDDC, 1.08 to 1.32 V |
| Temperature | 0 to 70 C |
| Clock | 50 MHz at most, accesses and sequencer steps at the rising edge |
| Read access, wordline to Q, at ss | 2.645 ns (schematic, CI run of a7cafef), 2.116 ns (extracted column, own run B) |
| Retention current at ff, 1.32 V, 70 C | 48.66 nA (schematic, retention run of 2026-12-25), 53.55 nA (extracted column, own run D) |
| Wake request to first valid read, at ss | 83.91 ns (schematic, CI run of a7cafef), 83.19 ns (extracted column, CI run of b0bd64b); no figure in the own runs (see Power-down and wake) |
| Drawn | one bit column of 5.76 um by 61.24 um; sixteen abutted columns make an array 92.16 um wide |

## Features

- Single-edge synchronous access. Inputs are latched while CLK is low and an access is taken at the rising edge.
- Read data held on Q until the next read, and Q at 0 while the macro is isolated.
- Data retained in sleep with the periphery unpowered and the array source raised by a two-diode clamp, with no reference or regulator.
- Power-down and wake each take three clock edges, driven by one PD pin, and a request reversed part-way retraces the same steps.
- Every wordline, sense-enable, write-enable and precharge control held inactive in sleep by always-on gates.
- A separate VDDC pin for the sequencer and isolation gates, so that the array's retention current can be measured alone.
- Asynchronous reset to sleep, released without a synchroniser.

## Block diagram

```
 VDD ──┬──────────────────────────────┬───────────────── header (HDR_B) ── VDDP
       │                              │                                      │
       │   ┌──────────┐ WL[15:0] ┌────┴─────────────────────────────┐        │
 A,CE ─┼──►│ timing   ├─AL──────►│ decoder: 2 predecoders,          │◄───────┤
 WE ───┼──►│ latches, │ WLEN ───►│ 16 row drivers, WL clamps (ISO)  │        │
 CLK ──┼──►│ SAE chain│          └──────────────┬───────────────────┘        │
       │   └──┬───────┘                         │ WL                         │
       │      │ WLEN WEN SAE PCHR               ▼                            │
       │   ┌──▼────────────┐ PCH_B  ┌──────────────────────────────────┐     │
       │   │ isolation      ├──────►│ 16 columns: 16 bitcells,         │◄────┘
       │   │ (VDDC, ISO)    │ WEN,SAE│ precharge, write driver, sense   │
       │   └──▲─────────┬──┘       │ amplifier                        │── D[15:0]
       │      │ ISO     │ Q[15:0]◄─┤                                  │
       │   ┌──┴───────┐ │          └──────────────┬───────────────────┘
 PD ───┼──►│ sequencer├─┴─► READY                 │ VSSA
 RST_N ┼──►│ (VDDC)   ├─ HDR_B, FTR          footer (FTR) and clamp ── VSS
       │   └──────────┘
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | array, precharge and header source, always on |
| VDDC | supply | sequencer, isolation and wordline clamps, always on, tied to VDD on chip |
| VSS | supply | ground |
| CLK | input | clock, 50 MHz at most; accesses and sequencer steps at the rising edge |
| RST_N | input | asynchronous reset of the sequencer to sleep, active low |
| PD | input | power-down request |
| CE | input | access enable |
| WE | input | write enable, with CE |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data |
| READY | output | high when an access will be taken at the next rising edge |

CE, WE, A and D are held in latches that are transparent while CLK is low and close at the rising edge. They may change 0.3 ns after the edge.

## Operation

### Access

An access is taken at a rising edge of CLK while READY is high and CE is high. A write (WE high) stores D in word A during the high phase. A read (WE low) drives the word onto Q, which holds it until the next read. READY is low while the macro is asleep, waking or going to sleep, and it falls in the same cycle as PD rises, so the edge that starts power-down takes no access.

| READY | CE | WE | Operation at the rising edge |
|---|---|---|---|
| 0 | 0 or 1 | 0 or 1 | none; the sequencer takes its step |
| 1 | 0 | 0 or 1 | none |
| 1 | 1 | 0 | read word A onto Q |
| 1 | 1 | 1 | write D into word A |

Q is 0 after wake until the first read, and 0 while the macro is asleep.

### Access timing

```
              edge n: access taken                        edge n+1
                        |                                     |
                         __________________                    ___________
 CLK         ___________/                  \__________________/
             ___ _________ _____________________________________ _________
 CE WE A D   ___X__valid__X_____________next____________________X_________
                          |
                          held 0.3 ns after the edge
                             _______
 WL[A]       _______________/       \_____________________________________
                                  _____________
 SAE         ____________________/             \__________________________
             _______________________________ _____________________________
 Q           _______previous read___________X_________word A______________
                            |<tWS>|         |
                            |<---- tAC ---->|
```

The diagram is not to scale. The plot below shows the same signals at ss.

| Symbol | Parameter | Typical, tt | Worst | At | Source | Run |
|---|---|---:|---:|---|---|---|
| tCYC | clock period | | 20 ns at least | | specification | |
| tIH | inputs held after the rising edge | | 0.3 ns | | bench stimulus; not characterised below it | |
| tWS | wordline rise to sense enable | | 1.017 ns | ss | extracted column | own run B |
| tAC | wordline rise to the last Q bit at half the supply | 1.72 ns | 2.645 ns | ss | schematic | CI run of a7cafef |
| tAC | the same | | 2.101 ns | ss | extracted column | CI run of b0bd64b, stopped |
| tAC | the same | | 2.116 ns | ss | extracted column | own run B |

The latches are transparent for the whole low phase, so no setup time has been characterised: every bench changes the inputs 0.3 ns after the edge before the one that takes them. The clock-to-wordline delay is not measured as a figure of its own, and the plot shows it.

![Read access at ss](access_ss.png)

The plot is drawn by sim/plots/datasheet_plots.py from own run B (`signoff sim signoff/dubhe.toml access --corner ss --at vdd=1.08 --at temp=0 --at load_scale=1 -j 1`, 2026-12-26). It shows the two reads that the access bench measures, word 5 (all ones) and then word 10 (all zeros), with the wordline, sense enable, column 0's bitlines and Q0.

### Power-down and wake

The sequencer is a four-state ladder clocked by CLK. Each rising edge with PD high moves it one state down and each edge with PD low one state up, so power-down and wake take three edges each, and a request reversed part-way retraces the same steps.

| State | HDR_B | FTR | ISO | READY | Macro |
|---|---|---|---|---|---|
| 3 active | 0 | 1 | 0 | NOT PD | accesses taken |
| 2 isolated | 0 | 1 | 1 | 0 | periphery isolated from the array and the pins |
| 1 periphery off | 1 | 1 | 1 | 0 | VDDP collapsing |
| 0 sleep | 1 | 0 | 1 | 0 | VSSA on the clamp, data retained |

CLK may be stopped once the sequencer is in state 0 and must run for two cycles before PD falls. RST_N low forces state 0 at once and is released without a synchroniser, so the ladder climbs to active from the first edge with PD low. After a supply ramp, hold RST_N low until VDD is up.

Wake, counted in rising edges of CLK after PD falls:

| Edge | State after it | What moves |
|---|---|---|
| 1 | 1 | footer on: VSSA is pulled back to VSS, so the cells are at full strength first |
| 2 | 2 | header on: VDDP rises while ISO still holds every path into the array |
| 3 | 3 | ISO off and READY high |
| 4 | 3 | first access taken |

The wake figure is measured from PD falling 100 ps after a rising edge, which is the worst case for a PD launched by flip-flops on CLK, to the last Q bit of the first read reaching half the supply.

| Parameter | Worst | At | Source | Run |
|---|---:|---|---|---|
| Wake request to first valid read | 83.91 ns | ss | schematic | CI run of a7cafef |
| the same | 83.19 ns | ss | extracted column | CI run of b0bd64b, stopped |
| the same | no figure, the run stopped | ss | extracted column | own runs E and H |
| the same | 83.26 ns | ss, 1.08 V, 70 C | extracted column | own run H |
| VSSA in sleep before the wake, and its peak during the wake | 364.5 mV, 372.8 mV | ss, 1.08 V, 70 C | extracted column | own run H |
| Bits read back after wake, the periphery started as a pending write (own row wake_readback) | 64 of 64 | ss, 1.08 V, 70 C | extracted column | own run H |
| Reset release to READY after a supply ramp | 61.69 ns | ss | schematic | CI run of a7cafef |

The wake bench at ss, 1.08 V and 0 C stopped in both own runs (E, and H without the --at settings, whose deck differs from E's only in writing `.temp 0` for `.temp 0.0`). ngspice reported "Timestep too small" at 0.1 s, where the clock restarts after the 100 ms hold, with trouble at node xdrive_clk.net1, inside the bench's CLK buffer. The hold had settled (settled_hold = 1). In run H the same deck at ss, 1.08 V and 70 C ran to its end, so the stop is particular to 0 C. The CI run of b0bd64b ran the bench at ss to its end. Since that commit the wake deck and the configuration's ngspice options are unchanged, and the one change in the circuit that the bench simulates is the sequencer's netlist, now written from the OpenROAD flow with its port and clock buffers. No run has yet shown that this change causes the stop. The wake row at ss therefore has no figure on the current commit.

![Wake at ss and 70 C, extracted column](wake_ss_70c.png)

The plot is drawn by sim/plots/datasheet_plots.py from the 70 C run of own run H (`signoff sim signoff/dubhe.toml wake --corner ss -j 1`, 2026-12-26), with `--temp wake=70`. It shows the footer pulling VSSA down at the first edge after PD falls, the header powering VDDP at the second, READY at the third and the first read of the all-ones word at the fourth.

![Wake at ss and 0 C, schematic macro](wake_ss.png)

This plot was drawn by an earlier version of sim/plots/datasheet_plots.py from the wake run at ss of the CI run of a7cafef, on the schematic macro. That run folder is not kept, so the plot is not drawn again.

### Sleep

In sleep, VSSA settles where the array's leakage into it equals what the clamp and the off footer carry to VSS. The settled point moves with process and temperature and is set by device sizes, not by a reference.

![Sleep entry at ff](sleep_ff.png)

The plot is drawn by sim/plots/datasheet_plots.py from the 70 C run of own run D (`signoff sim signoff/dubhe.toml retention --corner ff --at temp=0,27,70 -j 1`, 2026-12-26). It shows VDDP collapsing within about 0.2 us, VSSA rising to the clamp voltage within about 30 us, and the VDD current falling to its retention value.

The settled sleep point at ff, 1.32 V and 70 C, each path taken from the devices' own currents at the end of a 100 ms hold, from the schematic macro (`signoff sim signoff/dubhe.toml retention --corner ff`, 2026-12-25, on the bench as committed after a7cafef), beside the same bench on the extracted column (own run D, 70 C):

| Quantity | Schematic macro | Extracted column, own run D |
|---|---:|---:|
| VSSA | 413.9 mV | 412.5 mV |
| VDDP | 2.4 mV | 0.030 mV |
| Retention current at the VDD pin | 48.66 nA | 53.55 nA |
| 256 bitcells | 33.27 nA | |
| Bitline paths (precharge devices, sense-amplifier isolation) | 9.57 nA | |
| Array and bitline paths together | | 41.89 nA |
| Header, off | 5.83 nA | 11.66 nA |
| Current leaving VSSA through the off footer | 22.67 nA (69 %) | 22.62 nA (69.6 %) |
| Current leaving VSSA through the clamp | 10.06 nA | 9.90 nA |
| VDDC (sequencer, isolation gates, wordline clamps) | 176.3 nA | 239.7 nA |

VDDC feeds the sequencer (the flow's 18 cells), the switch and isolation drivers (two sg13g2_buf_8, an sg13g2_buf_4 and an sg13g2_inv_2), the isolation block's gates and buffers, and the sixteen row drivers' wordline clamps. It is reported beside the retention current, not judged: in the CI run of db21890 it drew 295.96 nA at ff, 1.32 V and 70 C, 56.3 nA more than in own run D, before the drivers were added. The VDD current is the sum of the cell, bitline and header paths. The footer and clamp return the array current to VSS and add nothing to it. On the extracted column the bench reads its currents at the pins and the power switch alone, since the extraction renumbers the column's devices, so the cells and the bitline paths are given together.

Against temperature at ff and 1.32 V (own run D, extracted column):

| Temperature | VSSA (mV) | VDDP (mV) | Retention current (nA) | Header (nA) | VDDC (nA) |
|---:|---:|---:|---:|---:|---:|
| 0 | 424.8 | 0.003 | 4.73 | 0.48 | 30.1 |
| 27 | 408.4 | 0.006 | 11.18 | 1.85 | 61.8 |
| 70 | 412.5 | 0.030 | 53.55 | 11.66 | 239.7 |

![Settled sleep against temperature at ff](retention_temperature_ff.png)

The plot is drawn by sim/plots/datasheet_plots.py from own run D (`signoff sim signoff/dubhe.toml retention --corner ff --at temp=0,27,70 -j 1`, 2026-12-26).

The hold margin is the side of the largest square that fits in the smaller lobe of the sleeping cell's butterfly, traced with VSSA held at its settled value. The bitcell's schematic without mismatch, at every corner (own run F):

| Corner | VSSA in sleep (mV) | Hold margin (mV) |
|---|---:|---:|
| tt | 377.1 | 358.9 |
| ss | 484.6 | 251.6 |
| ff | 414.0 | 357.7 |
| sf | 546.1 | 188.8 |
| fs | 269.0 | 332.0 |

With mismatch, the row's mean minus 3 sigma over 30 samples is 209.9 mV at ss (CI run of a7cafef) and 322.3 mV at ff (design note Retention operating point). VSSA settles highest at sf and lowest at fs, because the clamp follows the NMOS thresholds and the array current the PMOS thresholds, and the lowest hold margin is at sf.

![Hold butterfly in sleep at ss](butterfly_ss.png)

The plot is drawn by sim/plots/datasheet_plots.py from the ss run of own run F (`signoff sim signoff/dubhe.toml hold_sleep --corner tt,ss,ff,sf,fs --samples 0 -j 1`, 2026-12-26). The dashed squares are the largest squares in the two lobes.

## Electrical characteristics

### Operating conditions

| Parameter | Min | Max | Unit |
|---|---:|---:|---|
| VDD, VDDC | 1.08 | 1.32 | V |
| Temperature | 0 | 70 | C |
| Clock frequency | | 50 | MHz |
| Clock cycles before PD falls, after a stopped clock | 2 | | cycles |

### Characterisation corners

| Corner | MOS models | VDD (V) | Temperature (C) |
|---|---|---:|---:|
| tt | typical | 1.20 | 27 |
| ss | slow N, slow P | 1.08 | 0 |
| ff | fast N, fast P | 1.32 | 70 |
| sf | slow N, fast P | 1.08 | 0 |
| fs | fast N, slow P | 1.08 | 70 |

### Characteristics

The worst figure is the worst over the five corners in the run named. Where a run recorded only the worst corner, the typical column is empty.

| Parameter | Typical, tt | Worst | At | Source | Run |
|---|---:|---:|---|---|---|
| Read access, wordline rise to Q | 1.72 ns | 2.645 ns | ss | schematic | CI run of a7cafef |
| Read access, wordline rise to Q | | 1.041 ns at ff to 2.101 ns at ss | all five | extracted column | CI run of b0bd64b, stopped |
| Bitline split at sense enable | | 1026 mV | sf | schematic | CI run of a7cafef |
| Bitline split at sense enable | | 1014 mV | sf | extracted column | CI run of a3568b2 |
| Bitline split at sense enable | | 1031 mV | ss alone | extracted column | own run B |
| VSSA peak during a read of all 16 columns | | 17.1 mV | ff | schematic | CI run of a7cafef |
| VSSA peak during a read of all 16 columns | | 8.17 mV | ss alone | extracted column | own run B |
| VDDP droop below VDD during reads | | 7.26 to 8.52 % | all five | extracted column | CI run of b0bd64b, stopped |
| VDDP droop below VDD during reads | | 7.23 % | ss alone | extracted column | own run B |
| Supply current, continuous reads at 10 MHz | 32.91 uA | | tt only | schematic | CI run of a7cafef |
| Supply current, continuous reads at 10 MHz | 34.46 uA | | tt only | extracted column | CI run of b0bd64b, stopped |
| Retention current at the VDD pin | | 48.66 nA | ff only | schematic | retention run of 2026-12-25 |
| Retention current at the VDD pin | | 53.55 nA | ff only | extracted column | CI run of b0bd64b, stopped |
| Retention current at the VDD pin | | 53.55 nA | ff only | extracted column | own run D |
| Sequencer and isolation current on VDDC | | 176.3 nA | ff only | schematic | retention run of 2026-12-25 |
| Sequencer and isolation current on VDDC | | 239.7 nA | ff only | extracted column, sequencer from the flow | own run D |
| Read margin, mean minus 4 sigma of 200 cells | | 280.3 mV | fs | schematic | CI run of a7cafef |
| Read margin, mean minus 4 sigma of 200 cells | 342.5 mV | 280.3 mV | fs | schematic | own runs C and G |
| Read margin with one pull-up aged by 50 mV | | 278.3 mV | fs | schematic | CI run of a7cafef |
| Hold margin in sleep, mean minus 3 sigma of 30 samples | | 209.9 mV | ss, of ss and ff | schematic | CI run of a7cafef |
| Hold margin in sleep, one cell without mismatch | 358.9 mV | 188.8 mV | sf | schematic | own run F |
| VSSA settled in sleep | 377.1 mV | 269.0 to 546.1 mV | fs to sf | schematic | own run F |
| Sense-amplifier offset sigma, 30 samples | | 4.50 mV | ff | schematic | CI run of a7cafef |
| Sense-amplifier offset sigma, 30 samples | | 6.78 mV | ff | extracted column | CI run of a3568b2 |
| Wake request to first valid read | | 83.91 ns | ss only | schematic | CI run of a7cafef |
| Wake request to first valid read | | 83.19 ns | ss only | extracted column | CI run of b0bd64b, stopped |
| Wake request to first valid read | | no figure, the run stopped | ss only | extracted column | own runs E and H |
| Wake request to first valid read | | 83.26 ns | ss, 1.08 V, 70 C | extracted column | own run H |
| Reset release to READY after a supply ramp | | 61.69 ns | ss | schematic | CI run of a7cafef |
| Margin model's mean against a 400-cell population | | 0.34 % | sf | model against schematic | CI run of a7cafef |
| Margin model's sigma against a 400-cell population | | 3.83 % | fs | model against schematic | CI run of a7cafef |
| Margin model's mean against a 400-cell population | 0.03 % | 0.34 % | sf | model against schematic | own runs C and G |
| Margin model's sigma against a 400-cell population | 1.39 % | 3.83 % | fs | model against schematic | own runs C and G |

"Only" marks a row that the specification sets at one corner, and "alone" a run made at one corner.

### Read margin

The read margin of a cell is its inverter's trip voltage minus the read voltage at the other storage node, with the wordline and both bitlines at VDD and VSSA at 25 mV, the bound of the own row on VSSA during reads. The lower of the cell's two sides counts. The margin model predicts its mean and sigma from fitted coefficients and the kit's threshold mismatch (design note Bitcell sizing and the read-margin model).

| Corner | Mean minus 4 sigma, sample 1 (mV) | Sample 2 (mV) | Model's mean (mV) | Model's sigma (mV) | Model's mean minus 4 sigma (mV) | Model against 400 cells, mean | Sigma |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 342.5 | 347.3 | 394.2 | 11.73 | 347.3 | 0.03 % | 1.39 % |
| ss | 335.5 | 338.8 | 386.0 | 11.91 | 338.4 | 0.20 % | 3.82 % |
| ff | 348.1 | 352.2 | 399.6 | 11.93 | 351.9 | 0.27 % | 0.88 % |
| sf | 337.7 | 341.3 | 389.9 | 12.22 | 341.0 | 0.34 % | 3.36 % |
| fs | 280.3 | 285.8 | 333.7 | 12.25 | 284.7 | 0.15 % | 3.83 % |

Each line is the schematic bitcell in own run C (fs) or own run G (the other corners): read_margin with two samples of 200 cells, and margin_model at the same corner, whose own population is 400 cells with seed 7. The worst corner is fs, where the fast NMOS and slow PMOS pull the inverters' trip voltage down. The figures at fs and the model's worst errors (0.34 % at sf, 3.83 % at fs) are those of the CI run of a7cafef.

![Read margin at fs](read_margin_fs.png)

The plot is drawn by sim/plots/datasheet_plots.py from sample 1 of own run C (`signoff sim signoff/dubhe.toml read_margin margin_model --corner fs -j 1`, 2026-12-26) with one step made by hand. The read_margin deck, as model/write_margin_benches.py generates it, prints the population's mean and sigma but writes no per-cell margins. Sample 1's deck from the run folder was therefore run again in ngspice on 2026-12-26 in a copy of the folder, with eight lines appended to its control block that write each cell's two margins to read_margin_cells.txt. The rerun printed the same figures as run C, and the script checks the cells' mean and sigma against the figures that the run printed. The curve is margin_model's Gaussian at the same corner, from its predicted mean and sigma. Until the generated deck writes the file itself, `make plots` stops on this plot with a message that names the missing file.

## Layout

One bit column is drawn by the Magic Tcl script layout/dubhe_column.tcl (`make layout`, GDS and .mag in build/layout/). Sixteen columns abut side by side to form the array, and the wordlines, precharge, write-enable, clock, sense-enable and isolation lines run across each column on Metal3 so that they join at the abutment. The column is 5.76 um wide, a pitch set by the sense amplifier and the write driver's latch rather than by the bitcell.

| Cell, bottom to top | Size (um) | Content |
|---|---|---|
| dubhe_sense_amp | 5.76 x 25.60 | StrongARM latch, input isolation and pull-downs, set-reset latch and output of kit cells |
| dubhe_write_driver | 5.76 x 11.14 | kit latch (turned by 90 degrees) and inverter, two NMOS pull-down stacks |
| dubhe_bitcell, 16 | 5.76 x 1.20 each | 6T cell drawn by hand, mirrored in pairs so that neighbours share their edges |
| dubhe_precharge | 5.76 x 1.80 | two precharge PMOS and the equaliser |

The whole column is 5.76 um by 61.24 um. BL and BLB run as a symmetric pair on Metal2 from the cells to the sense amplifier's inputs. VSS, VSSA, VDD and VDDP run as separate Metal4 straps down the column and are never joined in it; every substrate tie goes to VSS, and VSSA reaches only NMOS sources. The sense amplifier's input pair is eight fingers of 2 um by 0.13 um in one strip, in the order A A B B B B A A between dummy gates, and each finger is its own device in the extracted netlist. The cross-coupled NMOS and PMOS pairs mirror each other about the column's centre line.

![The column on its side, sense amplifier on the left and precharge on the right; below, four bitcells](column_layout.png)

The picture is drawn from the built GDS by sim/plots/column_layout.py (`make plots`).

## Results

Every figure below comes from one CI run: .ci/run on a clean clone of commit db21890, 2026-12-26, which ended with SIGNOFF PASS for signoff/dubhe_column.toml and signoff/dubhe.toml in 94.7 minutes on 8 cores (design note Bench run times); that run is named CI run of db21890 under Runs. "Extracted" means the whole macro with its sixteen columns simulated from the drawn column's extracted netlist and the rest from the schematics; "schematic" means the bitcell's schematic alone.

| Row | Limit | Worst figure | At | Source | Status |
|---|---|---:|---|---|---|
| Function, typical (bits read back) | 512 | 512 | tt | extracted | met |
| Function, every corner (bits read back) | 512 | 512 | all five corners | extracted | met |
| Read access, wordline rise to Q | at most 4 ns | 2.0985 ns | ss | extracted | met |
| Bitline split at sense enable | at least 60 mV | 1010.8 mV | sf | extracted | met |
| Read margin, mean minus 4 sigma (2 samples of 200 cells) | at least 40 mV | 280.34 mV | fs | schematic | met |
| Read margin with one pull-up aged by 50 mV (stretch) | above 0 mV | 278.28 mV | fs | schematic | met |
| Hold margin in sleep, mean minus 3 sigma (30 samples) | at least 50 mV | 209.87 mV | ss | schematic | met |
| Retention current | at most 120 nA | 53.55 nA | ff | extracted | met |
| Retention current (stretch) | at most 80 nA | 53.55 nA | ff | extracted | met |
| Sequencer and isolation current on VDDC (reported) | none | 295.96 nA | ff | extracted | reported |
| Wake request to first valid read | at most 100 ns | 83.19 ns | ss | extracted | met |
| Supply current, continuous reads at 10 MHz | at most 50 uA | 33.05 uA | tt | extracted | met |
| Sense-amplifier offset sigma (30 samples) | at most 12 mV | 6.88 mV | ff | extracted | met |
| Reset release to READY after a supply ramp | at most 100 ns | 60.84 ns | ss | extracted | met |
| Real-number model's read access against the transistors | at most 15 % | 2.44 % | ss | model against extracted | met |
| Supply points where the model's read-failure flag disagrees with margin.py | 0 | 0 of 10 | every corner | SystemVerilog model against margin.py | met |
| Margin model mean against a 400-cell population | at most 10 % | 0.14 % | ff | model against schematic | met |
| Margin model sigma against a 400-cell population | at most 20 % | 3.58 % | fs | model against schematic | met |
| Sequencer bench failures | 0 | 0 | no corner | RTL in the model, Icarus | met |
| Longest power-down or wake | at most 4 cycles | 3 cycles | no corner | RTL in the model, Icarus | met |
| Sequencer reset test in Icarus (outputs unknown after reset) | at most 0 | 0 | gate-level netlist | flow | met |
| Sequencer setup slack, slow and fast corners, 5% derate | at least 0 ns | 11.333 ns | slow | flow | met |
| Sequencer hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.182 ns | fast | flow | met |
| Sequencer detailed-route violations | at most 0 | 0 | final database | flow | met |
| Extracted column written and read alone (signoff/dubhe_column.toml) | at least 32 bits | 32 | all five corners | extracted | met |

The column's DRC (the kit's decks) has no violation and its LVS matches. The project's configuration adds rows of its own:

| Own row | Limit | Worst figure | At | Source | Status |
|---|---|---:|---|---|---|
| Sleep settled before each wake in func, before wake, before the retention measurement and before the hold margin | flag 1 | 1 | every run | extracted, schematic for the hold margin | met |
| VSSA peak during a read of all 16 columns, the VSSA at which read_margin runs | at most 25 mV | 16.76 mV | ff | extracted | met |
| Lowest VDDP during the access bench's reads, below VDD | at most 10 % | 8.46 % | ff | extracted | met |
| Bits read back after wake, the periphery started as a pending write | at least 64 | 64 | ss | extracted | met |
| Read margin at the model's supply floor, mean minus 4 sigma (400 cells) | at least 0 mV | 80.51 mV | ff | schematic | met |
| Margin model mean and sigma at the floor | at most 10 % and 20 % | 1.13 % and 18.53 % | fs and ss | model against schematic | met |
| Margin model mean and sigma at 0.8 VDD | at most 10 % and 20 % | 0.65 % and 6.00 % | tt and fs | model against schematic | met |
| Read access at ss, 1.08 V, 70 C, output loads 30 % light | at most 4 ns | 2.1983 ns | ss | extracted | met |
| Wake at sf, 1.08 V, 70 C | at most 100 ns | 82.61 ns | sf | extracted | met |

The four planted faults each failed their row in the same run: the footer typed ten times too wide (retention 164.67 nA), every column's VSSA joined to VSS (213.16 nA), the VDDP discharge gated by FTR (read current 149.07 uA) and the sequencer's header and footer swapped (12171 failures). The layout fault stands in signoff/pending with a reason that starts with 'tool:', and the model's wake and retention parameters, which no block simulation in CI measures, are listed there too (design note Real-number model).

## Runs

The PNG files in doc/ are drawn by `make plots RUN="DIR ..."`, which runs sim/plots/datasheet_plots.py on the roots of sign-off run folders (the folder that `signoff sim ... --out DIR` writes) and sim/plots/column_layout.py on the built column. The run folders are kept outside the repository. The committed plots, except wake_ss.png, were drawn on 2026-12-26 by `make plots RUN="F C D B H" OPTIONS="--temp wake=70"`, each letter standing for the root of that own run's folder, with run C's folder holding the read_margin rerun described under Read margin.

Own runs, made for this datasheet on 2026-12-26 on the benches and circuits as they stand in commit ccacbdc (no later commit changes them), one ngspice process at a time on one core:

| Run | Command | Started (UTC) | Source |
|---|---|---|---|
| A | `signoff sim signoff/dubhe.toml hold_sleep --corner ss --samples 0 -j 1` | 12:59 | schematic bitcell and power switch |
| B | `signoff sim signoff/dubhe.toml access --corner ss --at vdd=1.08 --at temp=0 --at load_scale=1 -j 1` | 13:03 | extracted column |
| C | `signoff sim signoff/dubhe.toml read_margin margin_model --corner fs -j 1` | 13:01 | schematic bitcell, and the model |
| D | `signoff sim signoff/dubhe.toml retention --corner ff --at temp=0,27,70 -j 1` | 13:13 | extracted column |
| E | `signoff sim signoff/dubhe.toml wake --corner ss --at vdd=1.08 --at temp=0 -j 1` | 13:41 | extracted column; stopped |
| F | `signoff sim signoff/dubhe.toml hold_sleep --corner tt,ss,ff,sf,fs --samples 0 -j 1` | 13:57 | schematic bitcell and power switch |
| G | `signoff sim signoff/dubhe.toml read_margin margin_model --corner tt,ss,ff,sf -j 1` | 14:02 | schematic bitcell, and the model |
| H | `signoff sim signoff/dubhe.toml wake --corner ss -j 1`, which also runs the crossing row wake_crossing_hot_low at ss, 1.08 V and 70 C | 14:07 | extracted column; the run at 0 C stopped |

The own runs simulate the sequencer's netlist written from the OpenROAD flow, with its port and clock buffers, where the runs of the Results table simulated the netlist that Yosys wrote before the flow. The --at settings of runs B and E are the corner's own supply and temperature, and nominal loads. They fold the project's crossing rows, which name other conditions, into the one run at the corner. Run A gave the same VSSA (484.6 mV) and hold margin (251.6 mV) at ss as run F.

Runs by CI or by hand before these:

| Run | What was run | Source |
|---|---|---|
| CI run of db21890 | .ci/run on a clean clone of commit db21890, 2026-12-26, SIGNOFF PASS for both configurations in 94.7 minutes | extracted column, with the write-data latches reset by ISO_B and the switch drivers |
| CI run of a7cafef | `signoff run signoff/dubhe.toml` in .ci/run on a clean clone of commit a7cafef, 2026-12-25 | schematic macro, before the column was drawn |
| retention run of 2026-12-25 | `signoff sim signoff/dubhe.toml retention --corner ff`, 2026-12-25, on the bench as committed after a7cafef | schematic macro |
| CI run of a3568b2 | the sign-off run on a clean clone of commit a3568b2, 2026-12-25, the first on the extracted column; func stopped at fs | extracted column |
| CI run of b0bd64b, stopped | .ci/run on a clean clone of commit b0bd64b, 2026-12-26, stopped by hand after 88 minutes of sign-off (design note Bench run times) | extracted column |

## Not yet built

The layout fault cannot be planted in a form that the sign-off simulates, so it stands in signoff/pending with a reason that starts with 'tool:', and the circuit fault array_vssa_to_vss stands in for it (design note Planted faults). The model's wake and retention parameters are not measured by a block simulation in CI, so the model computes no wake time or retention current there; this is listed in signoff/pending too (design note Real-number model). The read_margin deck writes no per-cell margins, so the read-margin plot needs the step by hand described under Read margin. The Characteristics table above and the own runs A to H were made before the write-data latches took their reset from ISO_B and before the switch drivers; the Results table is from the CI run of db21890, which includes both.
