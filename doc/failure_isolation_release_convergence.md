# Non-convergence when ISO falls

## Failure

After the sense amplifiers gained their input isolation devices, access at ff and wake at ss stopped with "timestep too small, trouble with node vdd" 0.7 to 1.5 ns after the edge at which the sequencer reaches ACTIVE and ISO falls. access at tt still ran. Replacing the sixteen pairs of isolation devices by 1 ohm let the same deck run, so the event is the isolation devices turning on while the always-on gates release WLEN, SAE and PCH_B.

## Cause

ngspice took a 200 ps step while ISO was still falling (from 120.61 to 120.81 ns in access at ff). Newton did not converge from the prediction at the end of that step, and ngspice cut the step down to its floor without recovering. The local truncation error test had allowed the long step because it weighs the error against trtol = 7, ngspice's default.

## Fix

The sign-off's ngspice options add `trtol=3`, which shortens the steps that the truncation error test allows. Each of the following let access at ff run to the end: trtol=3 (211 s, t_access 1.275 ns), trtol=1 (350 s, 1.263 ns), reltol=1e-4, a 0.1 ns largest step, and trapezoidal integration (155 s, 1.315 ns). Trapezoidal integration brings back the header turn-on failure at ss, and trtol=1 doubles every whole-macro run (access at tt from 147 s to 308 s), so trtol=3 is the choice. The macro is unchanged. Runs: the access and wake decks of `signoff sim` rerun by hand with each option, tt, ff and ss.

## The same failure at every sequencer step

With the 100 ms hold, the failure came back elsewhere: func at tt stopped 0.7 to 0.9 ns after the edge at which ISO rises (480.7 ns), func at fs 1.6 ns after the edge at which ISO first falls (121.6 ns), and wake and func at ss while the header powered VDDP up. trtol=1, a breakpoint floor of 10 ps (`minbreak`), maxord=1, and tighter abstol and vntol did not help. Before each failure ngspice had crossed the edge in steps of about 0.2 ns, and a step cut to 6.25 fs from the last accepted point still did not converge.

Two changes followed. While ISO was high the sense amplifiers' inputs floated between the off isolation device and the input gates, so a minimum NMOS from each input to VSS, gated by ISO, now holds them at 0. That alone let wake at ss run to the end but not func at tt. The generated benches now also carry a time-step grid: a PWL source connected to nothing but a resistor, with a corner every 50 ps for 4 ns after each edge at which the sequencer changes state. Each corner is a breakpoint, so ngspice crosses the ISO and header edges in steps of 50 ps or less. A 20 ps grid over 119.5 to 125 ns alone let func at fs run past 121.6 ns. With the 50 ps grid, func at tt and at fs read back all 512 bits and wake at ss ran with PD 0.1, 5, 10 and 19.7 ns after the edge. The grid roughly doubles the run time of wake (227 s to 431 s at ss); a 20 ps grid over 6 ns took 789 s. The macro is unchanged by the grid. Runs: the func and wake decks of `signoff sim` rerun by hand, with each option, with the pull-downs added to the sense amplifier's netlist in a copy, and with the grid added.

In sleep the isolation device's off current (about 0.2 nA at ff) now flows from the precharged bitline to VSS through the pull-down, which the retention bench counts with the bitline paths.
