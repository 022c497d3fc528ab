# Footer: the lv device cannot meet both sizing rules

## Failure

The footer has two rules. Its off current at Vds = VSSA must stay below 20% of the array current in sleep, so that the clamp and not the footer sets VSSA. It must also be strong enough that a read of one whole row (16 cells, about 16 times the read current for 1 to 2 ns) raises VSSA by no more than about 20 mV.

At ff, 1.32 V and 70 C the cell read current is 75.3 uA and an lv NMOS at 0.13 um has 679 ohm um on resistance and 505 pA/um off current at 0.42 V. The read rule needs 41 um. The off-current rule, with 33 nA of array current at the settled VSSA, allows 6.6 nA, that is 13 um. A 13 um footer lets VSSA rise by 53.9 mV during a row read at ff, and the 40 um footer leaks 22.7 nA, 69% of the current that leaves VSSA. Longer lv devices do not help, because the lv NMOS off current per um grows with length up to 0.7 um. Two lv devices in series cut the off current per um by 2.9 but double the on resistance, so the product of off current and on resistance only falls from 343 to 239 nA ohm, against the 110 nA ohm that both rules together allow (6.6 nA times 16.6 ohm).

## What was done

The footer is 40 um at 0.13 um, which keeps the read rule (19.1 mV peak at ff, 9.3 mV at ss, by `make -C sim/leakage read-bump`), and the clamp is sized with the footer leaking beside it, so VSSA still settles at 414 mV at ff. The cost is that VSSA follows the footer at the corners where N is fast: at fs it settles at 269 mV, where the footer carries 92% of the array current. This is safe for the hold margin (a lower VSSA holds better) but raises the retention current at fs.

## Next lever

An sg13_hv NMOS footer at L = 0.45 um has 3.3 pA/um off current at 0.42 V and 4075 ohm um on resistance with the gate at 1.32 V (ff). At 246 um it keeps the row read to 20 mV at ff (143 um would do at ss) and leaks 0.8 nA, 2.5% of the array current. The hv model gives no gate current, so its gate adds nothing in sleep. The price is the area of 246 um of hv gate and the gate charge that the sequencer's FTR driver must move at wake. The figures come from `make -C sim/leakage switch`.

## The lever taken

The footer is now that sg13_hv NMOS, 246 um in 41 fingers at L = 0.45 um, and the header an sg13_hv PMOS of 120 um in 40 fingers at L = 0.4 um, as wide as the droop row needs with VDDP's decoupling grown to 1600 um2 (design review C4). The clamp is unchanged. At ff, 1.32 V, 70 C the footer carries 0.58 nA of the 27.9 nA that leaves VSSA (2.1 %, against 69.6 % before), VSSA settles at 497.8 mV instead of 412.5 mV, the header's off current falls from 11.66 to 0.71 nA, and the VDD pin from 53.55 to 37.94 nA (retention bench, 2026-12-27; doc/sleep_current.md names the runs).

| Cost | Thin-oxide switch | Thick-oxide switch |
|---|---:|---:|
| header gate area | 3.2 um2 (18 um x 0.18 um) | 48 um2 |
| footer gate area | 5.2 um2 (40 um x 0.13 um) | 111 um2 |
| header gate load on HDR_B, as the switch driver was sized | | about 250 fF, 0.33 pC at 1.32 V |
| footer gate load on FTR, as the switch driver was sized | | about 500 fF, 0.66 pC at 1.32 V |
| wake at ss, PD fall to first valid read | 83.23 ns (CI run of fb7d716) | 83.21 ns (CI attempt of commit 6ce26d8, 2026-12-27) |

With the footer no longer leaking beside it, VSSA follows the clamp at every corner: at fs it settles at 420.7 mV instead of 269 mV, and at sf at 550.1 mV (retention bench, own run retention_corners, 2026-12-27). The hold margin at ss, where the row is set, is in the Results of the datasheet.
