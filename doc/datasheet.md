# dubhe-retain datasheet

dubhe-retain is a 16-word by 16-bit SRAM hard macro on IHP SG13G2, built from sg13_lv transistors. It holds a power-management chip's trim and sequencer state through sleep. In sleep an always-on sequencer isolates the periphery, turns the PMOS header off so that the periphery supply VDDP collapses, and turns the NMOS footer off so that a clamp of two diode-connected NMOS in series raises the array source VSSA to about 0.41 V at ff and 70 C. The bitcells then hold their data on the reduced cell supply VDD - VSSA, and the retention current falls to a few tens of nanoamperes.

Every figure in this datasheet comes from ngspice on the schematic netlists (xschem leaf cells and hand-written SPICE), with the kit's models, junction areas and estimated bitline wire load. Nothing is drawn or extracted yet.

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

| Access cycle | Figure |
|---|---|
| Read access, wordline rise to Q | 1.72 ns at tt, 2.65 ns at ss |
| Write | within the high phase of a 50 MHz cycle |
| Q after wake, before the first read | 0 |
| Q while asleep | 0 |

The read access figures come from the access bench in the CI run of commit a7cafef, the same run as the Results table.

### Power-down and wake

The sequencer is a four-state ladder clocked by CLK. Each rising edge with PD high moves it one state down and each edge with PD low one state up, so power-down and wake take three edges each, and a request reversed part-way retraces the same steps.

| State | HDR_B | FTR | ISO | READY | Macro |
|---|---|---|---|---|---|
| 3 active | 0 | 1 | 0 | NOT PD | accesses taken |
| 2 isolated | 0 | 1 | 1 | 0 | periphery isolated from the array and the pins |
| 1 periphery off | 1 | 1 | 1 | 0 | VDDP collapsing |
| 0 sleep | 1 | 0 | 1 | 0 | VSSA on the clamp, data retained |

CLK may be stopped once the sequencer is in state 0 and must run for two cycles before PD falls. RST_N low forces state 0 at once and is released without a synchroniser, so the ladder climbs to active from the first edge with PD low. After a supply ramp, hold RST_N low until VDD is up.

The wake figure is measured from PD falling 100 ps after a rising edge, which is the worst case for a PD launched by flip-flops on CLK, to the last Q bit of the first read reaching half the supply.

![Wake at ss](wake_ss.png)

The plot (the wake run at ss of the CI run of commit a7cafef, drawn by sim/plots/datasheet_plots.py) shows the footer pulling VSSA down at the first edge after PD falls, the header powering VDDP at the second, READY at the third and the first read of the all-ones word at the fourth.

### Sleep

In sleep, VSSA settles where the array's leakage into it equals what the clamp and the off footer carry to VSS. The settled point moves with process and temperature; it is set by device sizes, not by a reference.

![Sleep entry at ff](sleep_ff.png)

The plot (`signoff sim signoff/dubhe.toml retention --corner ff`, 2026-12-25, on the bench as committed after a7cafef, drawn by sim/plots/datasheet_plots.py) shows VSSA rising to the clamp voltage within about 10 us, VDDP collapsing, and the VDD current falling to its retention value.

The settled sleep point at ff, 1.32 V and 70 C, each path taken from the devices' own currents at the end of a 100 ms hold (`signoff sim signoff/dubhe.toml retention --corner ff`, 2026-12-25, on the bench as committed after a7cafef):

| Quantity | Value |
|---|---:|
| VSSA | 413.9 mV |
| VDDP | 2.4 mV |
| Retention current at the VDD pin | 48.66 nA |
| 256 bitcells | 33.27 nA |
| Bitline paths (precharge devices, sense-amplifier isolation) | 9.57 nA |
| Header, off | 5.83 nA |
| Current leaving VSSA through the off footer | 22.67 nA (69 %) |
| Current leaving VSSA through the clamp | 10.06 nA |
| VDDC (sequencer, isolation gates, wordline clamps) | 176.3 nA |

The VDD current is the sum of the cell, bitline and header paths. The footer and clamp return the array current to VSS and add nothing to it. Over the corners VSSA settles highest at sf (about 0.55 V) and lowest at fs (about 0.27 V), and the hold margin of two mismatch samples stays above 170 mV at every corner; the design note Retention operating point gives these figures with the commands that made them.

## Results

| Row | Limit | Worst figure | At | Source | Status |
|---|---|---:|---|---|---|
| Function, typical (bits read back) | 512 | 512 | tt | schematic | met |
| Function, every corner (bits read back) | 512 | 512 | all five corners | schematic | met |
| Read access, wordline rise to Q | at most 4 ns | 2.645 ns | ss | schematic | met on the schematic; the row asks for the extracted column, which is not drawn yet |
| Bitline split at sense enable | at least 60 mV | 1026 mV | sf | schematic | met |
| Read margin, mean minus 4 sigma (2 samples of 200 cells) | at least 40 mV | 280.3 mV | fs | schematic | met |
| Read margin with one pull-up aged by 50 mV (stretch) | above 0 mV | 278.3 mV | fs | schematic | met |
| Hold margin in sleep, mean minus 3 sigma (30 samples) | at least 50 mV | 209.9 mV | ss | schematic | met |
| Retention current | at most 120 nA | 48.66 nA | ff | schematic | met |
| Retention current (stretch) | at most 80 nA | 48.66 nA | ff | schematic | met |
| Sequencer and isolation current on VDDC (reported) | none | 176.3 nA | ff | schematic | reported |
| Wake request to first valid read | at most 100 ns | 83.91 ns | ss | schematic | met |
| Supply current, continuous reads at 10 MHz | at most 50 uA | 32.91 uA | tt | schematic | met |
| Sense-amplifier offset sigma (30 samples) | at most 12 mV | 4.50 mV | ff | schematic | met on the schematic; the row asks for the extracted layout |
| Reset release to READY after a supply ramp | at most 100 ns | 61.69 ns | ss | schematic | met |
| Margin model mean against a 400-cell population | at most 10 % | 0.34 % | sf | model against schematic | met |
| Margin model sigma against a 400-cell population | at most 20 % | 3.83 % | fs | model against schematic | met |
| Real-number model's access time and floor flag | | | | | not built, pending |
| Sequencer bench, cycles, reset test, flow slack and routing | | | | | not built, pending |

Every figure except retention comes from the CI run: `signoff run signoff/dubhe.toml` in .ci/run on a clean clone of commit a7cafef, 2026-12-25. That run's retention bench stopped on a waveform line that named an unsaved vector, so the retention figures come from `signoff sim signoff/dubhe.toml retention --corner ff`, 2026-12-25, on the bench as committed after a7cafef; the bench's figures are unchanged by that fix.

## Not yet built

The timed real-number SystemVerilog model, the sequencer's self-checking bench, Icarus reset test and OpenROAD flow, the drawn column and its extracted runs, and the planted faults are not built yet. Their rows are listed in signoff/pending, as are the rows that are not met.
