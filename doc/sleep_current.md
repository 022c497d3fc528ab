# Sleep current of the whole macro

A power-management chip ties VDDC to VDD and pays for both, so the macro's sleep current is the sum of the two pins. The locked retention row holds the VDD pin alone to 120 nA at ff, 1.32 V and 70 C; the project's row sleep_current_whole holds VDD plus VDDC to the same 120 nA at the same corner, in settled sleep with CLK stopped.

## What draws in sleep

| Pin | Part | Sleep state | What it draws |
|---|---|---|---|
| VDD | array | cells hold their data with VSSA raised to the clamp's voltage; bitlines precharged to VDD | the cells' pull-up and pull-down leakage and the bitline paths |
| VDD | header (sg13_hv_pmos, 120 um) | off, HDR_B high, VDDP held at 0 | its off current, out through the VDDP discharge device |
| VDD to VSS | clamp and footer (sg13_hv_nmos, 246 um) | footer off; two diode-connected devices from VSSA to VSS | return the array's current; they add none of their own |
| VDDC | sequencer (flow netlist, 12 cells) | state 0, CLK stopped low | kit-cell leakage: two dfrbpq_1, seven gates of drive 1, three buf_1 |
| VDDC | switch driver (dubhe_switch_driver) | ISO and HDR_B high, ISO_B and FTR low | off current of its thick-oxide devices and gate current of three thin-oxide PMOS that are on |
| VDDC, through ISO | clamps and pull-downs gated by ISO | on, channel at 0 | the wordline and isolation clamps are thick oxide and draw nothing (the kit's hv model has no gate current); each sense amplifier's clear device and input pull-downs are thin oxide and draw gate current |

The isolation gates, their buffers and the timing block now sit on VDDP, which is at 0 in sleep, and ISO_B, which reaches their inputs, is low, so they draw nothing (design review C1).

## Groups at ff, 1.32 V, 70 C

The retention bench reads each group from the pins and the power switch: a 1 milliohm meter on each instance's VDDC and ISO pin of a copy of the top level (design note Retention bench meters), and the header, footer, clamp and discharge devices' own currents. The ISO driver's output is half the summed magnitude of the currents into the ISO pins.

| Group | Landed circuits (nA) | This design (nA) | With the redesigned sense amplifier, not landed (nA) |
|---|---:|---:|---:|
| VDD pin (locked row retention_current) | 53.55 | 37.94 | 37.94 |
| of which header, off | 11.66 | 0.71 | 0.71 |
| of which array and bitline paths | 41.89 | 37.23 | 37.23 |
| VSSA's return through the footer | 22.62 (69.6 %) | 0.58 (2.1 %) | 0.58 (2.1 %) |
| VSSA's return through the clamp | 9.90 | 27.37 | 27.37 |
| settled VSSA | 412.5 mV | 497.8 mV | 497.8 mV |
| VDDC pin | 295.96 | 60.48 | 55.87 |
| sequencer | 108.88 | 55.00 | 55.00 |
| isolation gates and buffers | 125.82 | on VDDP, 0 | on VDDP, 0 |
| switch drivers: ISO | 21.27 (buf_8) | 5.48 (dubhe_switch_driver, all four outputs, with the ISO output's 4.67 below) | 0.87 |
| switch drivers: HDR_B, FTR, ISO_B | 8.04 (buf_4), 26.41 (buf_8), 5.55 (inv_2) | in the line above | in the line above |
| ISO driver's output: gate current into devices gated by ISO | 6.03 | 4.67 | 0.06 |
| of which the sixteen columns | 4.67 | 4.67 | 0.06 |
| of which the wordline clamps, the timing block, the isolation's inverter | 0.76, 0.20, 0.40 | 0, no longer on ISO, no longer present | the same |
| VDD plus VDDC (row sleep_current_whole, at most 120) | 349.51 | 98.42 | 93.81 |

Runs: the landed circuits are those of commit 1157a65, measured by this change's bench: the retention deck that `signoff sim signoff/dubhe.toml retention --corner ff` wrote on that commit with this change's benches/stimulus.py, its meters then made 1 ohm resistors, run by hand in ngspice, 2026-12-27 (334 s). This design is the retention run at ff (388 s) of the clean-clone CI attempt of commit 6ce26d8, 2026-12-27, whose sign-off did not pass, since func stopped at ff (design note Non-convergence with the thick-oxide isolation); the retention deck and circuits it ran are those of this change. The last column is `signoff sim signoff/dubhe.toml retention --corner ff -j 1`, 2026-12-27, on the working tree with the sense amplifier cleared by ISO_B (design note Sense amplifier cleared by ISO_B), 315 s.

What is left at ff: the sequencer is about 56 % of the total and its two flip-flops about half of it, the array's own leakage about 38 %, the sense amplifiers' gate current through ISO 5 %, and the switch driver's own 0.81 nA and the header together under 2 %. With the footer thick oxide, VSSA rose from 412.5 to 497.8 mV and the clamp carries 98 % of the array's current, as the design note Footer sizing intended.

## With CLK running

The sequencer steps only on CLK edges, so CLK is stopped in sleep and the power-management chip restarts it before PD falls. The other VDDC cells do not see CLK: the clock buffer and the write clock's gate sit on VDDP. The sequencer alone in state 0, in a deck of its own with the retention bench's corner libraries and options (sequencer's netlist of this change, ff, 1.32 V, 70 C, 2026-12-27), drew:

| CLK | Sequencer's VDDC current |
|---|---:|
| stopped low | 55.39 nA |
| 32.768 kHz | 57.37 nA |
| 50 MHz | 4.487 uA |

The deck has no wire capacitance on the clock nets; the flow's parasitics put 6.4 fF on them, about 0.4 uA more at 50 MHz by C V f (an estimate, not simulated).
