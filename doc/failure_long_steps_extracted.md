# Long steps on the extracted macro: no convergence at 1.08 V and 70 C

## Failure

With the extracted column and the VDDP decoupling in place, three runs stopped with "timestep too small, trouble with node vdd": func at fs (1.08 V, 70 C) in the CI run on commit a3568b2, 922 ns after the end of the first 100 ms hold, during a read; and, in the corner crossings, access at ss and wake at sf, both at 1.08 V and 70 C, access at 108 ns while VDDP was powering up after the header turned on.

## Cause

Each run stopped with "trouble with node vdd". The generated benches fed VDD and VDDC through 1 ohm with 100 pF at the pin. After the header turned on or a read ended, ngspice lengthened its step to several nanoseconds while VDDP and the pin node settled, and from that prediction Newton did not converge at the next edge. Runs of the access crossing at ss with one change each (2026-12-26, the deck of the crossing rerun by hand) first ruled out the solver and the device options: without KLU, with gmin at 1e-10 and with trtol at 1 the run still stopped at 108 ns, and with the MOS decoupling replaced by kit MIM capacitors of the same value it stopped at 107.7 ns. Without the VDDP decoupling, or with ngspice's largest step limited to 0.2 ns, it ran to the end.

## Fix

The generated benches feed VDD and VDDC from ideal sources, and the clocked cycles need no time-step points of their own. After each sequencer step the grid of 50 ps over 4 ns goes on at 0.5 ns to 40 ns, through VDDP's charge after the header turns on. startup keeps the pin network, since its 0.2 ns longest step already rules out long steps. The macro is unchanged.

The first fix kept the pin network and put a breakpoint every 0.2 ns through every clocked cycle. The access crossing at ss then gave 2.146 ns and 7.6 % VDDP droop, but the CI run on commit e614126 did not end within CI's 120 minutes, func being the longest bench. At each breakpoint ngspice restarts at first order with a tenth of the spacing, so a grid forces about four steps per interval. Runs of `signoff sim signoff/dubhe.toml BENCH --corner C`, five to eight at a time on the eight cores, 2026-12-26:

| Supplies | Time-step limit through the cycles | Bench and corner | Result | Run time (s) |
|---|---|---|---|---:|
| 1 ohm, 100 pF | grid, 0.5 ns | access, ss at 1.08 V, 70 C, loads 30 % light | 2.154 ns, droop 7.59 % | 371 |
| 1 ohm, 100 pF | grid, 0.5 ns | access, sf | 1.682 ns, droop 7.41 % | 1406 |
| 1 ohm, 100 pF | grid, 0.5 ns | wake, ss, and its crossing at 1.08 V, 70 C | 83.17 ns and 83.26 ns, 64 bits read back | 2348 |
| 1 ohm, 100 pF | grid, 0.5 ns | func, each of the five corners | 512 bits, both settle flags | 5301 to 5423 |
| 1 ohm, 100 pF | grid, 1 ns | func, ss | stopped at 109.6 ns, after the header turned on | 222 |
| 1 ohm, 100 pF | sine of 4 ns period on 1 nF, steps of at most 0.47 ns, no breakpoints | func, fs and sf | stopped at 107.2 ns and 105.7 ns | 254 |
| ideal | none | access, ss, and its crossing at 1.08 V, 70 C, loads 30 % light | 2.101 ns and 2.181 ns, droop 7.26 % at ss | 532, both at once |
| ideal | none | in the CI run of commit c276a72: access at the five corners | all met | 843 median |
| ideal | none | in the same run: func, tt | stopped at 104.9 ns, 4.9 ns after the header turned on, trouble with the clock driver's internal node | 339 |

The 0.5 ns grid ran at every corner, but func then took about 90 minutes a corner with eight runs sharing the machine, and the whole sign-off would still have overrun CI. With ideal supplies the crossing that first stopped runs to the end without any cycle grid, and the access figures move by under 2 %: 2.181 ns against 2.154 ns at the crossing. The one stop left with ideal supplies fell 4.9 ns after the header's turn-on, inside the 0.5 ns grid that now runs to 40 ns after each step. That run was stopped once func at tt had failed. In the CI run of commit b0bd64b, with that grid, access met its rows at all five corners (1.041 ns at ff to 2.101 ns at ss, VDDP droop 7.26 % to 8.52 %), wake at ss gave 83.19 ns with 64 bits read back, retention at ff 53.55 nA and read_power at tt 34.46 uA, and func ran past the header's turn-on at all five corners and was still running, without a stop, when the run was stopped by hand after 88 minutes of sign-off because it could not end within CI's 120 minutes (design note Bench run times). func has not yet run to its end with this fix.
