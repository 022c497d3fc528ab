# Cells powering up at their metastable point

## Failure

The first whole-macro runs stopped with "timestep too small, trouble with node vdd" about 90 ns into the run. At that point the macro drew 0.75 to 1.3 mA from VDD with the header off. Every bitcell was sitting with q and qb equal, because the schematic cells are exactly symmetric and the transient started from the same voltage on both nodes. All 256 cells conducted crowbar current through VSSA and then tried to resolve together.

## Cause

The benches start the transient from initial conditions (`uic`), and a `.ic` that set only the low node left the other one at 0 V too. A real array has mismatch and resolves at power-up. The schematic has none outside the mismatch rows.

## Fix

benches/stimulus.py sets both storage nodes of every cell by `.ic`: a fixed scattered pattern for func and access, and the stored pattern for the benches that start with data (read_power, wake, retention). No design change was needed.
