# Model bench: sleep deck starts with every cell metastable

## Failure

The model bench's sleep and wake deck measures the cell leakage at the clamp voltage and the switches' off currents from a settled sleep state. Its operating point put every cell at its metastable point (q and qb both at 1.03 V at tt) and VSSA at 780 mV, so the currents it gave were crowbar currents. Started from initial conditions (`uic`) instead, VSSA jumped to 0.87 V at time 0 despite its `.ic`.

## Cause

The array is symmetric and nothing in the operating point breaks the symmetry, so Newton settles on the balanced solution, as in the failure note Cells powering up at their metastable point. The `.ic` lines set node voltages only for the first point, and the large VSSA capacitance charges through the cells before the clamp takes over.

## Fix

The deck holds the high node of every cell at VDD while its operating point is solved, releases the holds at time 0, and fails if VSSA moves by more than 1 mV or a cell holds less than half its supply. Its transient carries breakpoints every 0.1 ns for the first 5 ns and every 50 ps for 4 ns after each sequencer step, without which ngspice stopped with too small a time step on VDDP and HDR_B. Run: `signoff sim signoff/dubhe.toml model --corner tt`, 2026-12-26 (design note Real-number model).
