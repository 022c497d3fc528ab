# Non-convergence while VDDP powers up

## Failure

Whole-macro runs at tt, ss and sf stopped with "timestep too small, trouble with node vdd" about 1.2 ns after the header turned on (state 1 to state 2 of the sequencer), while VDDP was ramping through 0.9 V. The point moved with the run's settings, so a run that passed could fail after an unrelated change.

## Cause

While the periphery powers up, many kit latches and gates pass through their high-gain region at once. Newton needed more than ngspice's default of 10 iterations at one timepoint, so ngspice cut the step until it reached its floor. A grid of breakpoints every 1 ns, a shunt of 1e13 ohm on every node and a larger gmin did not help.

## Fix

The sign-off's ngspice options raise the iteration limit per timepoint to 100 (`itl4=100` with `method=gear`). The whole-macro benches also carry 100 pF of decoupling at the VDD and VDDC pins behind the 1 ohm source resistance, as a chip would. Neither changes the macro.
