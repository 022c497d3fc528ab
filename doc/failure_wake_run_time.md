# Wake run time

## Failure

The wake bench is over its line of the bench budget (dubhe-retain architecture, section Bench time: wake, retention and read_power at 5 minutes a run alone). At ss, on commit 3f7d4b2, alone on the machine, it took 713 s: 7594 time points and 22854 Newton iterations, 705 s of analysis (`signoff sim signoff/dubhe.toml wake --corner ss -j 1 --out wake_ss_alone`, 2026-12-28). In the clean-clone CI run of 3f7d4b2 it took 888 s at ss and 663 s of analysis at sf, 1.08 V, 70 C, under CI's load. In the CI run of fb7d716, without the time-step grid, it took 389 s under load.

## Cause

The deck carries the time-step grid with its 4 ns tail after each of its nine sequencer steps: the ladder up after reset (80 to 120 ns), power-down (160 to 200 ns) and wake, each with breakpoints every 50 ps for 4 ns, every 0.5 ns to 40 ns and every 4 ns to 800 ns (design note Non-convergence with the thick-oxide isolation). At each breakpoint ngspice restarts at first order with a short step, so the run's 7274 accepted points were 1884 in the first 150 ns, 2742 from 150 ns to 1 us, and 2609 in the wake and its four reads, against 2031 in all without the grid. Each iteration costs about 31 ms, set by the 3616 MOS devices of the extracted macro.

## Trials

Each trial changed only where benches/stimulus.py puts the grid in the wake deck, and ran `signoff sim signoff/dubhe.toml wake --corner ss,sf -j 4` in a copy of the repository, two trials side by side on the 8 cores (2026-12-28). The runs at ss and at sf, 1.08 V, 70 C are those of the sign-off; the run at ss, 1.08 V, 70 C is not a sign-off run.

| Grid | Iterations at ss | Wake at ss | sf, 1.08 V, 70 C | ss, 1.08 V, 70 C |
|---|---:|---|---|---|
| every step, with the tail (the deck now) | 22854 | 83.21 ns, 64 bits | 82.605 ns in the CI run | stopped by hand before its end |
| none | 10460 | 83.26 ns, 64 bits | 82.62 ns, 64 bits | stopped at 353 ns, after the header turned off |
| every step, no tail | 21056 | 83.21 ns, 64 bits | 82.605 ns, 64 bits | 83.28 ns, 64 bits |
| power-down steps only, with the tail | 15610 | 83.26 ns, 64 bits | 82.62 ns, 64 bits | stopped after 0.1 s, in the wake |
| power-down steps only, no tail | 13915 | 83.26 ns, 64 bits | 82.62 ns, 64 bits | stopped after 0.1 s, in the wake |

At 31 ms an iteration, even the deck without any grid would need about 320 s alone (not run alone), over the 5-minute line. The grids that cut the iterations by a third or more each stop the run at ss, 1.08 V, 70 C, which the grid on every step without the tail carries through; that grid saves 8 % of the iterations.

## Fix

Not made: the deck keeps its grid on every step, and the wake bench stays over its budget line, which the design note Bench run times records. The grid is not the lever that meets the line. The length simulated is: the deck simulates reset, the ladder up and the power-down ahead of the 100 ms hold, and four reads after the wake; starting from the active state by initial conditions, or from the settled sleep of the retention bench, would leave only the wake and its reads to the fine steps.
