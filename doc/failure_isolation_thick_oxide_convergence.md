# Non-convergence with the thick-oxide isolation

## Failure

With the isolation by clamps, the switch driver, the sense amplifier cleared by ISO_B and the thick-oxide power switch in place, the whole-macro benches that run without the time-step grid stopped with "timestep too small, trouble with node xdrive_clk.net1": func at tt at 482.2 ns and at ss at 483.7 ns, 2 to 4 ns after the edge at which ISO rises for the first power-down (runs func_v5_tt and func_v5_ss), and wake at ss at 345.8 ns, while VDDP fell after the header turned off (run wake_v5_ss), all `signoff sim signoff/dubhe.toml BENCH --corner C -j 1` on the working tree of 2026-12-27. Wake at sf and the wake crossing at sf, 1.08 V, 70 C ran to the end (82.56 and 82.62 ns, run wake_v4_sf).

## Cause

Not found. Each failing deck, cut short at 0.7 or 1.5 us by its stop time or by a `stop when`, ran past the failing point, with the sense amplifiers' input pull-downs thin or thick oxide, with a stronger VDDP discharge and with or without the grid, so the failure follows the exact step history of the whole run and could not be reproduced in a shorter one. The place matches the design notes Non-convergence when ISO falls and Non-convergence while VDDP powers up: many gates pass through their high-gain region at once while ISO or VDDP moves, and the step that ngspice chose does not converge.

## Fix

func and wake carry the time-step grid again (breakpoints every 50 ps for 4 ns after each sequencer step, then every 0.5 ns to 40 ns), which the design note Wake at ss stops with the flow's sequencer netlist had removed for run time. The macro is unchanged. The cost is run time: func took 57.7 minutes under CI's load with the grid against 38.8 without it (design note Bench run times).
