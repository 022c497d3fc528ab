# Startup on the extracted column: no convergence after the ramp

## Failure

Once the array simulated sixteen extracted columns, startup at ss stopped with "timestep too small, trouble with node vdd" at 44.9 ns, about 5 ns after the supply ramp had ended and while the sequencer was still held in reset (`signoff sim signoff/dubhe.toml startup --corner ss`, 2026-12-25). The same deck had passed on the schematic column.

## Cause

Nothing moves between the end of the ramp and the release of RST_N, so ngspice lengthened its step to 4 ns, the deck's largest allowed step being 20 ns. From the prediction at the end of that step Newton did not converge, and cutting the step did not recover. The run failed in the same way without KLU, without the VDDP decoupling and discharge device, and with the 9 um header of the schematic macro, so the power switch and the solver were ruled out. With a largest step of 1 ns the run went further and stopped at 147.9 ns, while VDDP powered up.

## Fix

The startup bench limits ngspice's largest step to 0.2 ns, which its 240 ns run can afford. At ss it then gives 62.5 ns from reset release to READY, in about 3 minutes on one thread. The macro is unchanged.
