# dubhe-retain datasheet

dubhe-retain is a 16-word by 16-bit single-port SRAM hard macro on IHP SG13G2, built from sg13_lv transistors, with sg13_hv transistors in the power switch, the switch driver and the always-on clamps, where a device sits in sleep with the always-on supply across it or on its gate. It holds a power-management chip's trim and sequencer state through sleep. In sleep an always-on sequencer isolates the periphery, turns the PMOS header off so that the periphery supply VDDP collapses, and turns the NMOS footer off so that a clamp of two diode-connected NMOS in series raises the array source VSSA to about 0.50 V at ff and 70 C (497.8 mV in the retention bench of the CI attempt of commit 6ce26d8; see Sleep). The bitcells then hold their data on the reduced cell supply VDD - VSSA, and the whole macro, VDD and VDDC together, draws within 120 nA at ff, 1.32 V and 70 C (see Sleep).

The sleep-current design (isolation by clamps, the switch driver, the lean sequencer and the thick-oxide power switch) changed the circuits after commit fb7d716. It passed the CI run that landed it, on a clean clone of commit 60517d4 in 4081 s; that run's folders were not kept. The section Sleep, the hold-margin table, the Power-down text and the 10 MHz read current give this design's own runs, each named. Every other figure in this datasheet comes from a run on commit fb7d716, on the circuits before that change, and has not been taken again on the circuits now in the tree. These runs are the CI run of fb7d716 and the own runs retention_ff, hold_sleep and read_margin_fs, all listed under Runs. The bit column is drawn (see Layout), and every whole-macro bench simulates sixteen copies of its extracted netlist, which carries the column's own bitline, wordline and supply wiring as capacitance. The decoder, timing block, isolation gates, sequencer, switch and isolation drivers and power switch are simulated from their SPICE netlists with the kit's models and junction areas, as the sign-off notes of each run state. The sequencer's netlist is the one written from the OpenROAD flow, with its port and clock buffers. The bitcell benches (read margin, hold margin and the margin model) simulate the bitcell's schematic. Each figure names its source (extracted column, schematic or model) and the run that made it.

| Item | Value |
|---|---|
| Organisation | 16 words of 16 bits, one port, no column multiplexing |
| Process | IHP SG13G2, sg13_lv devices, sg13_hv devices in the power switch, the switch driver and the wordline and isolation clamps |
| Supply | VDD and VDDC, 1.08 to 1.32 V |
| Temperature | 0 to 70 C |
| Clock | 50 MHz at most, accesses and sequencer steps at the rising edge |
| Read access, wordline to Q, at ss | 2.099 ns (extracted column, CI run of fb7d716) |
| Retention current at ff, 1.32 V, 70 C | 53.55 nA (extracted column, CI run of fb7d716), and 54.54 nA from the real-number model in the same run |
| Wake request to first valid read, at ss | 83.23 ns (extracted column, CI run of fb7d716), and 83.28 ns from the real-number model in the same run |
| Drawn | one bit column of 5.76 um by 61.24 um, sixteen of which abut in an array 92.16 um wide |

## Features

- Single-edge synchronous access. Inputs are latched while CLK is low and an access is taken at the rising edge.
- Read data held on Q until the next read, and Q at 0 while the macro is isolated.
- Data retained in sleep with the periphery unpowered and the array source raised by a two-diode clamp, with no reference or regulator.
- Power-down and wake each take three clock edges, driven by one PD pin, and a request reversed part-way retraces the same steps.
- Every wordline, sense-enable, write-enable and precharge control held inactive in sleep by always-on gates.
- A separate VDDC pin for the sequencer and the switch driver, so that the array's retention current can be measured alone; VDD and VDDC together stay under 120 nA in sleep at ff, 1.32 V and 70 C.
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
       │   │ (VDDP, clamps) │ WEN,SAE│ precharge, write driver, sense   │
       │   └──▲─────────┬──┘       │ amplifier                        │── D[15:0]
       │      │ ISO     │ Q[15:0]◄─┤                                  │
       │   ┌──┴───────┐ │          └──────────────┬───────────────────┘
 PD ───┼──►│ sequencer├─┴─► READY                 │ VSSA
 RST_N ┼──►│ + switch ├─ HDR_B, FTR          footer (FTR) and clamp ── VSS
       │   │ driver   │ ISO, ISO_B
       │   │ (VDDC)   │
       │   └──────────┘
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | array, precharge and header source, always on |
| VDDC | supply | sequencer and switch driver, whose ISO output holds the isolation and wordline clamps on; always on, tied to VDD on chip |
| VSS | supply | ground |
| CLK | input | clock, 50 MHz at most, with accesses and sequencer steps at the rising edge |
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
| 0 | 0 or 1 | 0 or 1 | none, the sequencer takes its step |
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
| tIH | inputs held after the rising edge | | 0.3 ns | | bench stimulus, not characterised below it | |
| tWS | wordline rise to sense enable | 0.758 ns | 1.029 ns | ss | extracted column | CI run of fb7d716 |
| tAC | wordline rise to the last Q bit at half the supply | 1.353 ns | 2.099 ns | ss | extracted column | CI run of fb7d716 |
| tAC | the same, at 1.08 V and 70 C with output loads 30 % light | | 2.198 ns | ss | extracted column | CI run of fb7d716 |

The latches are transparent for the whole low phase, so no setup time has been characterised. Every bench changes the inputs 0.3 ns after the edge before the one that takes them. The clock-to-wordline delay is not measured as a figure of its own, and the plot shows it. The access bench reads word 15, whose cells are the farthest from the sense amplifiers along the bitlines.

![Read access at ss and 0 C](access_ss_0c.png)

The plot is drawn by sim/plots/datasheet_plots.py from the access run at ss (1.08 V, 0 C) of the CI run of fb7d716. It shows the three accesses that the access bench makes to word 15, a read of all ones, a write of all zeros and a read of all zeros, with CLK, the wordline, sense enable, column 0's bitlines and Q0. The title gives the run's access time, 2.099 ns.

### Power-down and wake

The sequencer is a four-state ladder clocked by CLK. Each rising edge with PD high moves it one state down and each edge with PD low one state up, so power-down and wake take three edges each, and a request reversed part-way retraces the same steps.

| State | HDR_B | FTR | ISO | READY | Macro |
|---|---|---|---|---|---|
| 3 active | 0 | 1 | 0 | NOT PD | accesses taken |
| 2 isolated | 0 | 1 | 1 | 0 | periphery isolated from the array and the pins |
| 1 periphery off | 1 | 1 | 1 | 0 | VDDP collapsing |
| 0 sleep | 1 | 0 | 1 | 0 | VSSA on the clamp, data retained |

The sequencer's ISO, HDR_B and FTR outputs reach the macro through the switch driver on VDDC, a leaf of two-stage buffers whose devices are thick oxide wherever they are off in sleep with VDDC across them or on in sleep with their gate high; it also makes ISO_B from ISO. Each edge settles within about 2.5 ns at ss into the macro's loads (the cell's own decks with those loads lumped, 2026-12-27). ISO_B holds the sixteen write-data latches of the write drivers and the timing block's latches in reset while ISO is high, and ISO clears each sense amplifier's output latch to Q = 0, so they leave that state only when ISO falls at the third edge of a wake, a cycle after the header has powered VDDP.

Isolation is by clamps. Each array control (WLEN_I, WEN_I, SAE_I, PCH_B) and each Q pin is driven by a gate on VDDP that ISO_B forces to 0, and is held at 0 by an always-on thick-oxide NMOS to VSS whose gate is ISO, as each wordline is by its row driver's clamp. While VDDP is up and ISO is high the gate and the clamp agree; once VDDP has collapsed the clamp alone holds the net. As VDDP ramps up at wake with ISO high, a buffer's output stage can turn on before its input stage has settled, and the clamp holds the net: the wake bench prints the highest voltage on any isolated net while ISO is high (row isolation_held, at most 100 mV) and the largest clamp current.

CLK may be stopped once the sequencer is in state 0 and must run for two cycles before PD falls. RST_N low forces state 0 at once and is released without a synchroniser, so the ladder climbs to active from the first edge with PD low. After a supply ramp, hold RST_N low until VDD is up.

Wake, counted in rising edges of CLK after PD falls:

| Edge | State after it | What moves |
|---|---|---|
| 1 | 1 | footer on, so VSSA is pulled back to VSS and the cells are at full strength first |
| 2 | 2 | header on, and VDDP rises while ISO still holds every path into the array |
| 3 | 3 | ISO off and READY high |
| 4 | 3 | first access taken |

The wake figure is measured from PD falling 100 ps after a rising edge, which is the worst case for a PD launched by flip-flops on CLK, to the last Q bit of the first read reaching half the supply. The wake bench runs at ss, where the specification sets the wake row, and at sf, 1.08 V and 70 C for the project's crossing row wake_crossing_hot_low.

| Parameter | Figure | At | Source | Run |
|---|---:|---|---|---|
| Wake request to first valid read | 83.23 ns | ss | extracted column | CI run of fb7d716 |
| the same | 82.63 ns | sf, 1.08 V, 70 C | extracted column | CI run of fb7d716 |
| the same, from the real-number model | 83.28 ns | ss | model against the extracted column | CI run of fb7d716 |
| VSSA in sleep before the wake, and its peak during the wake | 476.2 mV, 492.4 mV | ss | extracted column | CI run of fb7d716 |
| the same | 575.9 mV, 589.9 mV | sf, 1.08 V, 70 C | extracted column | CI run of fb7d716 |
| Footer settling, FTR at half the supply to VSSA below 20 mV | 0.171 ns | ss | extracted column | CI run of fb7d716 |
| the same, from the real-number model | 0.149 ns | ss | model | CI run of fb7d716 |
| Header settling, HDR_B at half the supply to VDDP within 1 % of its final value | 15.42 ns | ss | extracted column | CI run of fb7d716 |
| the same, from the real-number model | 14.73 ns | ss | model | CI run of fb7d716 |
| Bits read back after wake, the periphery started as a pending write (own row wake_readback) | 64 of 64 | ss | extracted column | CI run of fb7d716 |
| Reset release to READY after a supply ramp | 60.84 ns | ss | extracted column | CI run of fb7d716 |

The model's wake time is 81.47 to 83.28 ns over the five corners (see Results). The wake at sf, 1.08 V and 70 C also read back 64 of 64 bits.

![Wake at ss and 0 C, extracted column](wake_ss.png)

The plot is drawn by sim/plots/datasheet_plots.py from the wake run at ss (1.08 V, 0 C) of the CI run of fb7d716. It shows the footer pulling VSSA down at the first edge after PD falls, the header powering VDDP at the second, READY at the third and the first read, of the all-ones word, at the fourth. Q0 then follows the reads of the three words after it.

### Sleep

In sleep, VSSA settles where the array's leakage into it equals what the clamp and the off footer carry to VSS. The settled point moves with process and temperature and is set by device sizes, not by a reference.

![Sleep entry at ff](sleep_ff.png)

The plot is drawn by sim/plots/datasheet_plots.py from the retention run at ff (1.32 V, 70 C) of the CI run of fb7d716. It shows VDDP collapsing within about 0.2 us of PD rising, VSSA rising to the clamp voltage within about 30 us, and the VDD current falling to its retention value.

The settled sleep point at every corner, from the retention bench on the extracted column at the end of a 100 ms hold with CLK stopped (own runs retention_corners, `signoff sim signoff/dubhe.toml retention --corner tt,ss,sf,fs -j 2 --out retention_corners`, and retention_ff at ff, 2026-12-27). These two runs were made on the working tree with the redesigned sense amplifier (commit 35ec8a4, design note Sense amplifier cleared by ISO_B). The landed sense amplifier adds its gate current through ISO to VDDC: at ff the CI attempt of commit 6ce26d8 gave VDDC 60.48 nA and VDD plus VDDC 98.42 nA, with the VDD figures of the table unchanged; the other corners were not run again. The user pays for VDD and VDDC together; the locked row holds VDD alone to 120 nA at ff, and the project's row sleep_current_whole holds the sum to the same 120 nA there.

| Corner | VDD (nA) | VDDC (nA) | VDD plus VDDC (nA) | VSSA (mV) |
|---|---:|---:|---:|---:|
| tt, 1.2 V, 27 C | 1.144 | 1.657 | 2.801 | 445.0 |
| ss, 1.08 V, 0 C | 0.092 | 0.112 | 0.204 | 489.2 |
| ff, 1.32 V, 70 C | 37.94 | 55.87 | 93.81 | 497.8 |
| sf, 1.08 V, 0 C | 0.649 | 1.024 | 1.673 | 550.1 |
| fs, 1.08 V, 70 C | 5.815 | 6.320 | 12.135 | 420.7 |

At ff, 1.32 V and 70 C, each path taken from the pins, the meters on each instance's VDDC and ISO pin, and the power switch's own devices, with the landed sense amplifier (retention run of the CI attempt of commit 6ce26d8, 2026-12-27):

| Quantity | Extracted column |
|---|---:|
| VSSA | 497.8 mV |
| VDDP | 0.0017 mV |
| VDD pin (retention current) | 37.94 nA |
| Array and bitline paths together | 37.23 nA |
| Header, off | 0.71 nA |
| Current leaving VSSA through the off footer | 0.58 nA (2.1 %) |
| Current leaving VSSA through the clamp | 27.37 nA |
| VDDC pin | 60.48 nA |
| Sequencer | 55.00 nA |
| Switch driver, with the ISO output below | 5.48 nA |
| Gate current into the devices that ISO holds on (ISO output) | 4.67 nA |
| VDD plus VDDC | 98.42 nA |

VDDC feeds the sequencer (the flow's 12 cells) and the switch driver, whose ISO output holds the always-on clamps and pull-downs on. The wordline and isolation clamps are thick oxide and draw no gate current; the sense amplifiers' clear devices and input pull-downs are thin oxide and draw the gate current in the last line (design note Sense amplifier cleared by ISO_B). The isolation gates sit on VDDP, which is at 0. What is left is the sequencer's kit cells (its two flip-flops about half) and the array's own leakage, mostly its pull-ups. The VDD current is the sum of the cell, bitline and header paths; the footer and clamp return the array current to VSS and add nothing to it. The real-number model's sleep terms are compared with these figures in the Results. doc/sleep_current.md gives the same groups for the landed circuits beside these.

CLK is stopped in sleep, since the sequencer steps only on CLK edges; the power-management chip restarts CLK before PD falls. With CLK running the sequencer alone in state 0 draws 57.37 nA at 32.768 kHz and 4.487 uA at 50 MHz at ff, 1.32 V, 70 C, against 55.39 nA with CLK stopped (a deck of the sequencer alone with the retention bench's corner libraries, 2026-12-27); no other VDDC cell sees CLK.

Against temperature at ff and 1.32 V, with the redesigned sense amplifier (own run retention_ff, `signoff sim signoff/dubhe.toml retention --corner ff --at temp=0,27,70 -j 2 --out retention_ff`, 2026-12-27):

| Temperature | VSSA (mV) | VDD (nA) | Array and bitline paths (nA) | Header (nA) | Footer's share of the VSSA current | VDDC (nA) | VDD plus VDDC (nA) |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 0 | 456.0 | 3.98 | 3.98 | 0.004 | 0.19 % | 6.30 | 10.29 |
| 27 | 462.8 | 8.52 | 8.48 | 0.038 | 0.61 % | 13.59 | 22.11 |
| 70 | 497.8 | 37.94 | 37.23 | 0.708 | 2.06 % | 55.87 | 93.81 |

![Settled sleep against temperature at ff](retention_temperature_ff.png)

The plot is drawn by sim/plots/datasheet_plots.py from own run retention_ff.

The hold margin is the side of the largest square that fits in the smaller lobe of the sleeping cell's butterfly, traced with VSSA held at its settled value. The bitcell's schematic without mismatch, at every corner, with the thick-oxide power switch (own run hold_sleep, `signoff sim signoff/dubhe.toml hold_sleep --corner tt,ss,ff,sf,fs --samples 0 -j 1 --out hold_sleep`, 2026-12-27), beside the real-number model's sleep VSSA (access bench at each corner, first CI attempt of this change, 2026-12-27, see Runs):

| Corner | VSSA in sleep (mV) | Hold margin (mV) | Model's sleep VSSA (mV) |
|---|---:|---:|---:|
| tt | 448.3 | 326.9 | 448.0 |
| ss | 496.6 | 245.1 | 496.2 |
| ff | 498.4 | 332.4 | 498.3 |
| sf | 554.2 | 184.3 | 553.8 |
| fs | 421.3 | 276.9 | 421.1 |

With the footer thick oxide, VSSA rose at every corner (by 71 mV at tt, 84 mV at ff and 152 mV at fs) and the hold margin fell with it; the lowest is still at sf, where VSSA settles highest because the clamp follows the NMOS thresholds and the array current the PMOS thresholds. With mismatch, the 30 samples of the locked row in the CI attempt of commit 6ce26d8 (2026-12-27) have a mean of 237.0 mV and a sample standard deviation of 12.7 mV at ss, 198.9 mV at mean minus 3 sigma, against 209.9 mV with the thin-oxide footer (CI run of fb7d716), and 324.0, 12.3 and 287.0 mV at ff; the limit is 50 mV.

![Hold butterfly in sleep at ss](butterfly_ss.png)

The plot is drawn by sim/plots/datasheet_plots.py from the hold_sleep run at ss without mismatch (1.08 V, 0 C) of the CI run of fb7d716. The dashed squares are the largest squares in the two lobes.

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

The worst figure is the worst over the corners that the run simulated. Where a row is set at one corner, the typical column is empty.

| Parameter | Typical, tt | Worst | At | Source | Run |
|---|---:|---:|---|---|---|
| Read access, wordline rise to Q | 1.353 ns | 2.099 ns | ss | extracted column | CI run of fb7d716 |
| Read access at 1.08 V and 70 C, output loads 30 % light | | 2.198 ns | ss only | extracted column | CI run of fb7d716 |
| Wordline rise to sense enable | 0.758 ns | 1.029 ns | ss | extracted column | CI run of fb7d716 |
| Bitline split at sense enable | 1167 mV | 1011 mV | sf | extracted column | CI run of fb7d716 |
| VSSA peak during a read of all 16 columns | 11.83 mV | 16.76 mV | ff | extracted column | CI run of fb7d716 |
| VDDP droop below VDD during reads | 7.89 % | 8.46 % | ff | extracted column | CI run of fb7d716 |
| Supply current, VDD plus VDDC, continuous reads at 10 MHz | 40.19 uA | | tt only | extracted column | own run read_power_step_tt |
| Retention current at the VDD pin | | 53.55 nA | ff only | extracted column | CI run of fb7d716 |
| Retention current at the VDD pin, from the real-number model | 1.72 nA | 54.54 nA | ff | model against the extracted column | CI run of fb7d716 |
| Sequencer and isolation current on VDDC | | 295.96 nA | ff only | extracted column | CI run of fb7d716 |
| Read margin, mean minus 4 sigma of 200 cells | 342.5 mV | 280.3 mV | fs | schematic | CI run of fb7d716 |
| Read margin with one pull-up aged by 50 mV | 339.3 mV | 278.3 mV | fs | schematic | CI run of fb7d716 |
| Hold margin in sleep, mean minus 3 sigma of 30 samples | | 209.9 mV | ss, of ss and ff | schematic | CI run of fb7d716 |
| Hold margin in sleep, one cell without mismatch | 358.9 mV | 188.8 mV | sf | schematic | own run hold_sleep |
| VSSA settled in sleep | 377.1 mV | 269.0 to 546.1 mV | fs to sf | schematic | own run hold_sleep |
| Sense-amplifier offset sigma, 30 samples | 6.39 mV | 6.88 mV | ff | extracted column | CI run of fb7d716 |
| Wake request to first valid read | | 83.23 ns | ss only | extracted column | CI run of fb7d716 |
| Wake request to first valid read at 1.08 V and 70 C | | 82.63 ns | sf only | extracted column | CI run of fb7d716 |
| Wake request to first valid read, from the real-number model | 82.04 ns | 83.28 ns | ss | model against the extracted column | CI run of fb7d716 |
| Reset release to READY after a supply ramp | 60.49 ns | 60.84 ns | ss | extracted column | CI run of fb7d716 |
| Margin model's mean against a 400-cell population | 0.06 % | 0.14 % | ff | model against schematic | CI run of fb7d716 |
| Margin model's sigma against a 400-cell population | 1.34 % | 3.58 % | fs | model against schematic | CI run of fb7d716 |

"Only" marks a row that the specification or the project's configuration sets at one corner.

The 10 MHz read current is VDD plus VDDC averaged over the middle four of eight reads that alternate words 0 and 1 of the checkerboard, so that every Q bit toggles each cycle, with a 100 ns period and each Q on an sg13g2_inv_1 and 5 fF; 39.40 uA of it is drawn on VDD and 0.79 uA on VDDC (own run read_power_step_tt). The deck's largest time step is 0.5 ns. With that step halved the figure is 40.23 uA (own run read_power_fine_step_tt), 0.091 % higher, and the goal read_current_step_error_pct holds the two within 1 %.

### Read margin

The read margin of a cell is its inverter's trip voltage minus the read voltage at the other storage node, with the wordline and both bitlines at VDD and VSSA at 25 mV, the bound of the own row on VSSA during reads. The lower of the cell's two sides counts. The margin model predicts its mean and sigma from fitted coefficients and the kit's threshold mismatch (design note Bitcell sizing and the read-margin model).

| Corner | Mean minus 4 sigma, sample 1 (mV) | Sample 2 (mV) | Model's mean (mV) | Model's sigma (mV) | Model's mean minus 4 sigma (mV) | Model against 400 cells, mean | Sigma |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 342.5 | 347.3 | 394.4 | 11.73 | 347.5 | 0.06 % | 1.34 % |
| ss | 335.5 | 338.8 | 385.6 | 11.97 | 337.7 | 0.10 % | 3.28 % |
| ff | 348.1 | 352.2 | 400.1 | 11.92 | 352.4 | 0.14 % | 0.99 % |
| sf | 337.7 | 341.3 | 389.0 | 12.21 | 340.1 | 0.09 % | 3.43 % |
| fs | 280.3 | 285.8 | 334.0 | 12.22 | 285.1 | 0.07 % | 3.58 % |

Each line is the schematic bitcell in the CI run of fb7d716. read_margin ran two samples of 200 cells, and margin_model ran at the same corner with its own population of 400 cells and seed 7. The worst corner is fs, where the fast NMOS and slow PMOS pull the inverters' trip voltage down. Own run read_margin_fs gave the same figures at fs.

![Read margin at fs](read_margin_fs.png)

The plot is drawn by sim/plots/datasheet_plots.py from sample 1 of own run read_margin_fs (`signoff sim signoff/dubhe.toml read_margin margin_model --corner fs -j 2 --out read_margin_fs`, 2026-12-27), with one step made by hand. The read_margin deck, as model/write_margin_benches.py generates it, prints the population's mean and sigma but writes no per-cell margins. The run folder was therefore copied to read_margin_fs_cells, and sample 1's deck there was run again in ngspice on 2026-12-27 with these eight lines appended to its control block, after its last print:

```
set wr_singlescale
set wr_vecnames
setplot new
let cell = vector(200)
setscale cell
let margin_q = dc2.margin_q
let margin_qb = dc2.margin_qb
wrdata read_margin_cells.txt margin_q margin_qb
```

The rerun was `SPICE_USERINIT_DIR=COPY/spice PDK=ihp-sg13g2 ngspice -b run.sp > run.log` in the copy's folder spec/read_margin/fs_sample_1, COPY standing for the copy's root, with the start-up file that the sign-off had written for the run. A first rerun at 08:42 without that start-up file loaded no device models and gave no figure. The second printed the same figures as the sign-off's run of the deck (rm_m4s_mv 280.342, rm_mean_mv 333.861, rm_sigma_mv 13.380), and the script checks the cells' mean and sigma against the figures that the rerun printed. The curve is margin_model's Gaussian at the same corner, from its predicted mean and sigma. Until the generated deck writes the file itself, `make plots` stops on this plot with a message that names the missing file.

## Layout

One bit column is drawn by the Magic Tcl script layout/dubhe_column.tcl (`make layout`, GDS and .mag in build/layout/). Sixteen columns abut side by side to form the array, and the wordlines, precharge, write-enable, clock, sense-enable and isolation lines run across each column on Metal3 so that they join at the abutment. The column is 5.76 um wide, a pitch set by the sense amplifier and the write driver's latch rather than by the bitcell.

| Cell, bottom to top | Size (um) | Content |
|---|---|---|
| dubhe_sense_amp | 5.76 x 25.60 | StrongARM latch, input isolation and pull-downs, set-reset latch and output of kit cells |
| dubhe_write_driver | 5.76 x 11.14 | kit latch (turned by 90 degrees) and inverter, two NMOS pull-down stacks |
| dubhe_bitcell, 16 | 5.76 x 1.20 each | 6T cell drawn by hand, mirrored in pairs so that neighbours share their edges |
| dubhe_precharge | 5.76 x 1.80 | two precharge PMOS and the equaliser |

The whole column is 5.76 um by 61.24 um. BL and BLB run as a symmetric pair on Metal2 from the cells to the sense amplifier's inputs. VSS, VSSA, VDD and VDDP run as separate Metal4 straps down the column and are never joined in it. Every substrate tie goes to VSS, and VSSA reaches only NMOS sources. The sense amplifier's input pair is eight fingers of 2 um by 0.13 um in one strip, in the order A A B B B B A A between dummy gates, and each finger is its own device in the extracted netlist. The cross-coupled NMOS and PMOS pairs mirror each other about the column's centre line.

![The column on its side, sense amplifier on the left and precharge on the right, and four bitcells below it](column_layout.png)

The picture is drawn by sim/plots/column_layout.py (`make plots`) from the GDS that `make layout` builds from commit fb7d716.

## Results

Every figure below but the 10 MHz read current comes from the CI run of fb7d716 (see Runs), read from its sign-off folders' spec/values.csv and report.json and from the CI log. That run ended with SIGNOFF PASS for signoff/dubhe_column.toml and signoff/dubhe.toml and exit 0, in 3970 s (66.2 minutes) on 8 cores (design note Bench run times, section The CI run). "Extracted" means the whole macro with its sixteen columns simulated from the drawn column's extracted netlist and the other blocks from their SPICE netlists. "Schematic" means the bitcell's schematic alone, with the power switch for the hold margin. The sign-off's table writes "met on the schematic" for these rows and its values.csv names their netlist "schematic", although the decks of the whole-macro benches include the extracted column (their cells.spice opens with "dubhe_column, extracted by Magic"). The worst figure is the worst over the corners that the row runs.

| Row | Limit | Worst figure | At | Source | Status |
|---|---|---:|---|---|---|
| Function, typical (bits read back) | at least 512 | 512 | tt | extracted | met |
| Function, every corner (bits read back) | at least 512 | 512 | all five corners | extracted | met |
| Read access, wordline rise to Q | at most 4 ns | 2.0985 ns | ss | extracted | met |
| Bitline split at sense enable | at least 60 mV | 1010.8 mV | sf | extracted | met |
| Read margin, mean minus 4 sigma (2 samples of 200 cells) | at least 40 mV | 280.34 mV | fs | schematic | met |
| Read margin with one pull-up aged by 50 mV (stretch) | at least 0 mV | 278.28 mV | fs | schematic | met |
| Hold margin in sleep, mean minus 3 sigma (30 samples) | at least 50 mV | 209.87 mV | ss | schematic | met |
| Retention current | at most 120 nA | 53.55 nA | ff | extracted | met |
| Retention current (stretch) | at most 80 nA | 53.55 nA | ff | extracted | met |
| Sequencer and isolation current on VDDC (reported) | none | 295.96 nA | ff | extracted | reported |
| Wake request to first valid read | at most 100 ns | 83.23 ns | ss | extracted | met |
| Supply current, VDD plus VDDC, continuous reads at 10 MHz (own run read_power_step_tt) | at most 50 uA | 40.19 uA | tt | extracted | met |
| Sense-amplifier offset sigma (30 samples) | at most 12 mV | 6.88 mV | ff | extracted | met |
| Reset release to READY after a supply ramp | at most 100 ns | 60.84 ns | ss | extracted | met |
| Real-number model's read access against the transistors | at most 15 % | 2.44 % | ss | model against extracted | met |
| Supply points where the model's read-failure flag disagrees with margin.py | at most 0 | 0 of 10 | every corner | SystemVerilog model against margin.py | met |
| Margin model mean against a 400-cell population | at most 10 % | 0.14 % | ff | model against schematic | met |
| Margin model sigma against a 400-cell population | at most 20 % | 3.58 % | fs | model against schematic | met |
| Sequencer bench failures | at most 0 | 0 | no corner | RTL in the model, Icarus | met |
| Longest power-down or wake | at most 4 cycles | 3 cycles | no corner | RTL in the model, Icarus | met |
| Sequencer reset test in Icarus (outputs unknown after reset) | at most 0 | 0 | no corner | the flow's gate-level netlist | met |
| Sequencer setup slack, 5 % derate | at least 0 ns | 11.333 ns | worst of the slow and fast corners | flow | met |
| Sequencer hold slack, 5 % derate | at least 0 ns | 0.182 ns | worst of the slow and fast corners | flow | met |
| Sequencer detailed-route violations | at most 0 | 0 | final database | flow | met |
| Extracted column written and read alone (signoff/dubhe_column.toml) | at least 32 bits | 32 | all five corners | extracted | met |

The column's DRC under the kit's decks has no violation, its LVS matches 159 devices and 30 ports, and its extraction carries 121 fF of wiring capacitance and no resistors. The sign-off notes that wire resistance is extracted only where a cell sets parasitics = "rc", that antenna rules are not run, that density rules run only on cells with density = true, and that the column's own bench simulated no mismatch. The checks for Liberty tables, arcs, a reference and rebuilt views are not applicable to signoff/dubhe.toml, which gives no Liberty and judges the macro by its rows and its real-number model. The LEF and rebuilt-view checks and goals are not applicable to signoff/dubhe_column.toml.

The real-number model computes its wake time and retention current at every corner from the access bench's block decks. Its rows are reported with no limit, beside the transistors' figures:

| Corner | Model's wake time (ns) | Model's retention current (nA) | Model's sleep VSSA (mV) |
|---|---:|---:|---:|
| tt | 82.04 | 1.720 | 377.0 |
| ss | 83.28 | 0.117 | 484.2 |
| ff | 81.47 | 54.54 | 413.8 |
| sf | 82.60 | 0.894 | 545.7 |
| fs | 82.66 | 10.74 | 269.0 |

| Row, reported | Worst figure | At | Source | Beside it, on the transistors |
|---|---:|---|---|---|
| Real-number model's wake request to first valid read (model_wake_time) | 83.28 ns | ss | model against extracted | wake_time, 83.23 ns at ss |
| Real-number model's retention current at the VDD pin (model_retention) | 54.54 nA | ff | model against extracted | retention_current, 53.55 nA at ff |
| Real-number model's retention current at ff (model_retention_ff) | 54.54 nA | ff | model against extracted | retention_current, 53.55 nA at ff |
| Real-number model's settled sleep VSSA at ff (model_sleep_vssa) | 413.81 mV | ff | model against extracted | retention_sleep_vssa, 412.53 mV at ff |
| Real-number model's VDDC current in sleep at ff (model_always_on_ff) | 297.39 nA | ff | model against extracted | sequencer_leakage, 295.96 nA at ff |
| Model's footer term, FTR at half the supply to VSSA below 20 mV (model_footer_settle) | 0.149 ns | ss | model against extracted | wake_footer_settle, 0.171 ns at ss |
| Model's header term, HDR_B at half the supply to VDDP within 1 % (model_header_settle) | 14.73 ns | ss | model against extracted | wake_header_settle, 15.42 ns at ss |

The goals compare each sleep term of the model with the whole-macro bench of the same run (design note Real-number model, section Sleep terms against the benches). Their figures are those of the CI log's last "figures:" line:

| Goal | Bound | Figure | At | Status |
|---|---|---:|---|---|
| model_sleep_vssa_error_mv, model's sleep VSSA against the retention bench's | at most 20 mV | 1.272 mV | ff | met |
| model_retention_error_pct, model's retention current against the retention row | at most 15 % | 1.858 % | ff | met |
| model_always_on_error_pct, model's VDDC current against the retention bench's | at most 15 % | 0.4808 % | ff | met |
| model_footer_error_pct, model's footer settling against the wake bench's | at most 20 % | 12.871 % | ss | met |
| model_header_error_pct, model's header settling against the wake bench's | at most 20 % | 4.469 % | ss | met |

The project's configuration adds rows of its own:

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
| Wake at sf, 1.08 V, 70 C | at most 100 ns | 82.63 ns | sf | extracted | met |

### Planted faults

Five planted faults are entered (design note Planted faults), and each failed its check in the CI run of fb7d716, as the faults items of the two report.json files state:

| Fault | Configuration | Check | Outcome |
|---|---|---|---|
| layout_reset_via_missing, one via2 of the write-data latch's reset stack left out of the drawn column, so RESET_B floats | signoff/dubhe_column.toml | lvs | caught by lvs, 92 nets in the layout against 91 in the schematic, with port ISO_B lacking 1 sg13_lv_nmos gate and 1 sg13_lv_pmos gate |
| footer_width_tenfold, the footer typed ten times too wide | signoff/dubhe.toml | retention_current, at most 120 nA | caught, 164.67 nA at ff |
| array_vssa_to_vss, every column's VSSA joined to VSS in the array's netlist | signoff/dubhe.toml | retention_current, at most 120 nA | caught, 213.16 nA at ff |
| discharge_gate_on_footer, the VDDP discharge device's gate wired to FTR | signoff/dubhe.toml | read_current, at most 50 uA | caught, 149.07 uA at tt |
| sequencer_header_before_footer, the sequencer's header and footer decodes swapped | signoff/dubhe.toml | sequencer_bench, at most 0 failures | caught, 12171 failures |

signoff/pending is empty at commit fb7d716.

## Runs

Every run below but read_power_step_tt and read_power_fine_step_tt was made on the benches and circuits of commit fb7d716. In all of them the sequencer's netlist is the one written from the OpenROAD flow with its port and clock buffers, the switch and isolation drivers (sg13g2_buf_8 on ISO, sg13g2_buf_4 on HDR_B, sg13g2_buf_8 on FTR and sg13g2_inv_2 for ISO_B, all on VDDC) are in the macro, and the write-data latches are reset by ISO_B. func and wake run without the time-step grid and with trtol 3 in their own decks (failure note Wake at ss stops with the flow's sequencer netlist, section The time-step grid removed). access, read_power, retention and startup keep the grid. The own runs read_power_step_tt and read_power_fine_step_tt were made on the circuits of the sleep-current design (isolation by clamps, the switch driver, the lean sequencer and the thick-oxide power switch), and their decks keep the grid.

| Run | What was run | Started (UTC) | Folder | Source |
|---|---|---|---|---|
| CI run of fb7d716 | `.ci/run` on a clean clone of commit fb7d716, 2026-12-27, with an empty HOME, beside a copy of shared/, on 8 cores. It ended with SIGNOFF PASS for both configurations and exit 0 in 3970 s | `signoff run signoff/dubhe_column.toml` at 07:29:44, `signoff run signoff/dubhe.toml` at 07:31:25 | build/signoff/dubhe_column and build/signoff/dubhe of the CI clone, and the CI log | extracted column, schematic bitcell, and the models |
| own run retention_ff | `signoff sim signoff/dubhe.toml retention --corner ff --at temp=0,27,70 -j 3 --out retention_ff`, 2026-12-27 | 08:36:18 | retention_ff | extracted column |
| own run hold_sleep | `signoff sim signoff/dubhe.toml hold_sleep --corner tt,ss,ff,sf,fs --samples 0 -j 2 --out hold_sleep`, 2026-12-27 | 08:36:19 | hold_sleep | schematic bitcell and power switch |
| own run read_power_step_tt | `signoff sim signoff/dubhe.toml read_power --corner tt -j 1 --out read_power_step_tt` on the read_power deck of commit c7845c7, before that commit's edits to comments and time-outs, 2026-12-28, alone on the machine, 424 s | 07:41:23 | read_power_step_tt | extracted column |
| own run read_power_fine_step_tt | `signoff sim signoff/dubhe.toml read_power_fine_step --corner tt -j 1 --out read_power_fine_step_tt` on commit e52d417, whose read_power_fine_step deck differs from that of c7845c7 only in its title line, 2026-12-28, alone on the machine, 629 s | 07:30:07 | read_power_fine_step_tt | extracted column |
| own run read_margin_fs | `signoff sim signoff/dubhe.toml read_margin margin_model --corner fs -j 2 --out read_margin_fs`, 2026-12-27 | 08:38:34 | read_margin_fs | schematic bitcell, and the margin model |
| rerun of read_margin_fs, sample 1 | sample 1's deck with eight lines added, run in ngspice in the copy read_margin_fs_cells (see Read margin), 2026-12-27 | 08:42:23 | read_margin_fs_cells | schematic bitcell |

In the CI run, `make check` first rebuilt the netlists, the layout and the sequencer's netlist, found the committed benches and rtl/dubhe_sequencer.spice unchanged, extracted the column and passed 315 tests, and then ran the two sign-offs one after the other. The spec check of signoff/dubhe.toml took 3326 s and its faults check 393 s.

The own runs retention_ff, hold_sleep and read_margin_fs were made in a fresh clone of the repository at commit fb7d716, and read_power_step_tt and read_power_fine_step_tt in the working repository with the decks of commits c7845c7 and e52d417, each with its folder outside the repository, after `make netlist layout`. The figures of the first three agree with the CI run where both ran the same bench. retention_ff at 70 C gave 53.55 nA, 412.5 mV and 295.96 nA, hold_sleep at ss and ff gave the CI run's 251.6 and 357.7 mV, and read_margin_fs gave the CI run's figures at fs.

The PNG files in doc/ were drawn on 2026-12-27 by `make plots`, which runs sim/plots/datasheet_plots.py on the roots of sign-off run folders and sim/plots/column_layout.py on the built column. The script refuses a bench that it finds under two roots, and the CI folder holds retention at ff, hold_sleep at ss and read_margin at fs, so the plots were drawn by three commands in the project's root. CI stands for the root of the CI clone, and each other folder is the --out folder of its own run, kept outside the repository.

| Command | Plots |
|---|---|
| `make plots RUN="CI/build/signoff/dubhe" PLOTS="access wake sleep butterfly" OPTIONS="--temp access=0"` | access_ss_0c.png, wake_ss.png, sleep_ff.png and butterfly_ss.png, from the CI run of fb7d716, and column_layout.png |
| `make plots RUN="retention_ff" PLOTS="retention"` | retention_temperature_ff.png, from own run retention_ff |
| `make plots RUN="read_margin_fs_cells" PLOTS="read_margin"` | read_margin_fs.png, from the rerun of own run read_margin_fs |

Each command also draws column_layout.png again from the same build. The option `--temp access=0` picks the access run at ss and 0 C, since the CI folder also holds the access run at ss, 1.08 V and 70 C for the row access_crossing_hot_low, and it names the file access_ss_0c.png.

## Not yet built

The read_margin deck writes no per-cell margins, so the read-margin plot needs the step by hand described under Read margin. Nothing else is outstanding.
