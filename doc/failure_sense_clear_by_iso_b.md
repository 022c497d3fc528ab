# Sense amplifier cleared by ISO_B: func at sf stops in the first wake

## Failure

Design review C1 asks that no thin-oxide device be held on by ISO in sleep. The sense amplifier was changed to that end: its output latch cleared by ISO_B at a third input of the qn gate (sg13g2_nand3_1) instead of the ratioed clear device on ISO, and its two input pull-downs made thick oxide at the kit's minimum (sg13_hv_nmos, 0.15 um at L = 0.45 um), drawn in the column. The column signed off (DRC, LVS, column_rw at five corners), access at ss gave 2.1503 ns, and the ISO current of the sixteen columns in sleep at ff fell from 4.67 to 0.06 nA.

With it, func at sf stopped with "timestep too small, trouble with node xdrive_clk.net1" at 0.100001 s, in the first wake after the 100 ms hold or the reads after it, in two clean-clone CI attempts of 2026-12-27: once with the time-step grid, once with the grid and a tail of breakpoints every 4 ns to 800 ns after each sequencer step (design note Non-convergence with the thick-oxide isolation). func at tt, ss, ff and fs, started at the same moment, were still running when each attempt was stopped, about 7 minutes after func at sf had failed; whether they passed the same wake is not known. Without the grid, func at tt and ss and wake at ss had stopped earlier on the same working tree, while the wake bench on the landed sense amplifier with every other part of this change had run to the end at ss and at sf, 0 C and 70 C.

## Cause

Not found within the session. The failure is the same at the same printed time in both attempts, so it is a property of the deck and not of the machine. The thick-oxide pull-downs are about twenty times weaker than the thin-oxide ones they replaced; the design note Non-convergence when ISO falls had added those pull-downs because inputs held only weakly stopped wake at ss.

## What was done

The sense amplifier is the landed one again (clear device XMCLR and input pull-downs thin oxide, gate ISO). In the next CI attempt, with it, func at sf ran to the end (512 bits). Its sixteen columns draw about 4.7 nA of gate current through ISO in sleep at ff, which the macro's sleep current carries (doc/sleep_current.md). The redesigned cell, its layout and its figures stay in the history of this change (commit 35ec8a4) for the next attempt, which should start from a func run at sf with waveforms written up to the failure, and from thick-oxide pull-downs of about 1 um.
