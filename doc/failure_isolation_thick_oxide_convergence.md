# Non-convergence with the thick-oxide isolation

## Failure

With the isolation by clamps, the switch driver and the thick-oxide power switch in place, func and wake stopped with "timestep too small" in four ways (`signoff sim signoff/dubhe.toml BENCH --corner C -j 1` on the working tree of 2026-12-27, and three clean-clone CI attempts the same day):

| Run | Sense amplifier | Time-step grid | Stopped at | What moved there |
|---|---|---|---|---|
| func at tt and at ss | cleared by ISO_B | none | 482.2 and 483.7 ns | 2 to 4 ns after ISO rose for the first power-down |
| wake at ss | cleared by ISO_B | none | 345.8 ns | VDDP falling, 166 ns after the header turned off |
| func at sf, CI attempts of 35ec8a4 and c8a4869 | cleared by ISO_B | 50 ps to 4 ns and 0.5 ns to 40 ns, then also every 4 ns to 800 ns | 0.100001 s in both, printed to six digits | the first wake or the reads after it |
| func at ff, CI attempt of 6ce26d8 | landed | with the 4 ns tail | 0.125 ps, node READY | the first time point |

In the CI attempt of 6ce26d8, with the landed sense amplifier and the grid with its tail, func at tt, ss, sf and fs read back 512 bits with both holds settled (2566 to 2629 s each) and wake at ss read back 64 bits in 83.21 ns. Wake at sf and the wake crossing at sf, 1.08 V, 70 C had run to the end without the grid earlier (82.56 and 82.62 ns).

## Cause

Three causes, none of them a fault of the macro's function:
- Long steps while VDDP moves: the thick-oxide switch makes VDDP move for longer (its decoupling grew from 15 to 24 pF, the 0.3 um discharge device empties it through the periphery's high-gain region for hundreds of nanoseconds, and the thick-oxide header charges it in 20 to 30 ns), and a step taken across that stretch does not converge at its end, as in the design notes Non-convergence when ISO falls and Long steps on the extracted macro.
- The sense amplifier cleared by ISO_B: func at sf stopped in the first wake with it and ran to the end without it, in decks that were otherwise the same (design note Sense amplifier cleared by ISO_B).
- The first time point at ff: every deck starts from 0 V on every node but those with an initial condition, with the supplies already at VDD. With the always-on nets of the sequencer and the switch driver starting at 0, Newton did not converge at 0.125 ps; smaller first steps, itl4 500, a larger gmin, a shunt on every node, trtol 7 and the cells' initial conditions removed or inverted all failed the same way, and initial conditions on those nets in their reset state let it through.

Each failing deck ran past its failing point when cut short by a stop time or a `stop when`, so the failures follow the whole run's step history, and no shorter deck reproduced them.

## Fix

func and wake carry the time-step grid again, which the design note Wake at ss stops with the flow's sequencer netlist had removed for run time, with a tail of breakpoints every 4 ns from 40 to 800 ns after each sequencer step, so that no step is longer than 4 ns while VDDP moves; the other benches keep their grid unchanged. The sense amplifier is the landed one. func starts the always-on nets (ISO_S, HDR_S, FTR_S, ISO, HDR_B, FTR, ISO_B) in the sequencer's reset state, as its supplies start at VDD. The macro is unchanged by the bench changes. With all three, func read back 512 bits with both holds settled at all five corners (`signoff sim signoff/dubhe.toml func --corner tt,ss,ff,sf,fs -j 5`, commit 5138d86, 2026-12-27, about 40 minutes each, five at a time). The run times are longer than without the grid: 43 to 44 minutes each for func under CI's load.
