# Cells powering up at their metastable point

## Failure

The first whole-macro runs stopped with "timestep too small, trouble with node vdd" about 90 ns into the run. At that point the macro drew 0.75 to 1.3 mA from VDD with the header off. Every bitcell was sitting with q and qb equal, because the schematic cells are exactly symmetric and the transient started from the same voltage on both nodes. All 256 cells conducted crowbar current through VSSA and then tried to resolve together.

## Cause

The benches start the transient from initial conditions (`uic`), and a `.ic` that set only the low node left the other one at 0 V too. A real array has mismatch and resolves at power-up. The schematic has none outside the mismatch rows.

## Fix

benches/stimulus.py sets both storage nodes of every cell by `.ic`: a fixed scattered pattern for func and access, and the stored pattern for the benches that start with data (read_power, wake, retention). No design change was needed.

## The same failure in startup

startup ramps VDD and VDDC from 0 over 40 ns, so its cells cannot start at full levels, and its first deck set no `.ic` at all. The cells then sat at their metastable point through the whole reset and drew enough crowbar current through the clamp to hold VSSA at 0.72 V and rising, and the run stopped with "timestep too small" either during the ramp (13 ns at tt, VDD near 0.39 V) or just after the footer turned on and all 256 cells tried to resolve at once (121 ns).

startup now starts each cell 50 mV apart in the same scattered pattern, standing in for its mismatch, and the ramp carries a point every 0.25 ns. Each point is a breakpoint, which keeps ngspice's step short while the cells resolve. Either alone still failed: the imbalance alone stopped at 9 ns in the ramp, and the finer ramp alone at 130 ns. Together they give t_ready = 60.8 ns at tt in 115 s, the same with an imbalance of 200 mV. A 0.1 ns largest step also passed the ramp, but it would have taken about 20 minutes for the whole bench.
