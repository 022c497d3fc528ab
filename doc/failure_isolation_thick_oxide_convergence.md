# Non-convergence with the thick-oxide isolation

## Failure

With the isolation by clamps, the switch driver, the sense amplifier cleared by ISO_B and the thick-oxide power switch in place, func and wake stopped with "timestep too small, trouble with node xdrive_clk.net1", the bench's clock buffer, in three ways (`signoff sim signoff/dubhe.toml BENCH --corner C -j 1` on the working tree of 2026-12-27, and the first CI attempt of this change):

| Run | Time-step grid | Stopped at | What moved there |
|---|---|---|---|
| func at tt and at ss | none | 482.2 and 483.7 ns | 2 to 4 ns after ISO rose for the first power-down |
| wake at ss | none | 345.8 ns | VDDP falling, 166 ns after the header turned off |
| func at sf, header typed 240 um in a copy | 50 ps to 4 ns, 0.5 ns to 40 ns | 661.65 ns | VDDP falling: the step before it ran from 565.8 to 661.6 ns, after the grid's last point |
| func at sf (first CI attempt) | the same | 0.100001 s, printed to six digits | the first wake or the reads after it |

Wake at sf and the wake crossing at sf, 1.08 V, 70 C ran to the end without the grid (82.56 and 82.62 ns).

## Cause

ngspice takes a long step while VDDP is still moving and cannot converge at its end, as in the design notes Non-convergence when ISO falls and Long steps on the extracted macro. The thick-oxide switch makes VDDP move for longer: its decoupling grew from 15 to 24 pF (design review C4), the 0.3 um discharge device empties it through the periphery's high-gain region for hundreds of nanoseconds after the header turns off, and the thick-oxide header charges it in 20 to 30 ns at wake instead of a few. Each failing deck ran past its failing point when cut short by a stop time or a `stop when`, so the failure follows the whole run's step history and no shorter deck reproduced it.

## Fix

func and wake carry the time-step grid again, which the design note Wake at ss stops with the flow's sequencer netlist had removed for run time, with a tail of breakpoints every 4 ns from 40 to 800 ns after each sequencer step, so that no step is longer than 4 ns while VDDP moves. The other benches keep their grid unchanged. The macro is unchanged. The cost is run time, given in doc/run_times.md from the final CI run.
