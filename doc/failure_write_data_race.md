# Write lost at the end of the cycle

## Failure

With the wider header and the VDDP decoupling of the power switch, the access bench at fs read the all-ones word 5 back as zeros in eight of sixteen columns (`signoff sim signoff/dubhe.toml access --corner fs`, 2026-12-25). The same deck with the 9 um header and no decoupling had passed at fs, and with the decoupling alone it failed again, so the decoupling exposed the fault rather than caused it.

## Cause

The write-data latch of each column (sg13g2_dllrq_1 in dubhe_write_driver) was clocked by CLK and became transparent as soon as CLK fell. The wordline and WEN fall later, because WLEN and WEN come from the delayed access pulse (GOD) and pass the isolation gates. The waveforms of the failing run show the cell written to 1 during the high phase, DL following the next cycle's D to 0 about 0.3 ns after CLK fell, and the wordline and WEN still high for another 0.5 ns, long enough at fs to write the 0 into word 5. The bits that failed were those that the following write (word 10, all zeros) overwrote. With VDDP drooping by 26 % the latch had been slow enough to lose the race the other way.

## Fix

The write-data latches are now clocked by CLK OR WEN_I (a kit sg13g2_or2_2 on VDDP in dubhe_retain), so a latch opens only after WEN at the array has fallen. The order is causal and holds at every corner and supply. The latch still opens about 9 ns before the next rising edge, so D keeps its setup. The access bench at fs then read every bit (1.74 ns, VDDP 9.8 % below VDD). The same race had cost func at tt 140 of its 512 bits in a run made before the fix.

## Second failure: hold at the rising edge

With the OR gate fed from the buffered clock (xclock), the access bench at ss on the extracted column read word 5 as zeros in every column (`signoff sim signoff/dubhe.toml access --corner ss`, 2026-12-25). The gate added one gate delay to the latches' clock, and the waveforms showed the latch still transparent when the next cycle's D, launched 0.3 ns after the edge, reached it: DL fell to the new data at 160.8 ns, with the latch's gate crossing half the supply only at 160.55 ns. This is the hold race that the input latches of the design review's case R1 guard against.

The gate now takes CLK straight from the pin, so the latches' clock passes two stages, as it did through xclock before, and each D passes a kit delay cell (sg13g2_dlygate4sd1_1) on its way to the array, which adds hold margin at the cost of setup, of which the 10 ns low phase leaves plenty. column_rw drives its columns the same way.
