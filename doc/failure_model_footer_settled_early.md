# The model bench refuses a footer that settles before FTR's half-supply point

## Failure

On a copy of the project with the planted fault footer_width_tenfold applied (the footer typed 400 um wide), `signoff sim signoff/dubhe.toml access --corner ff` on the working tree of commit 1a9fdde, 2026-12-27, stopped with "t_footer_on is -2.80931e-11, below zero (footer_on: FTR 50 % to VSSA below 20 mV)", and the bench printed no figure.

## Cause

The wide footer's off current holds the sleep VSSA at 22.9 mV, just above the 20 mV that ends the footer's settling. The footer_on deck starts VSSA there, and the first part of FTR's edge takes it below 20 mV before FTR reaches half the supply, so the trig-and-targ measure gives a negative time. The parameter writer refuses a negative time, correctly for a measure that went wrong, but here the footer has settled before its edge's reference point.

## Fix

model/sleep_decks.py takes a negative footer_on as 0 (footer_settling), so the model times the first read from its edge. A test covers both signs. With the fix the same run gave t_footer_on 0, the model's sleep VSSA 22.9 mV and its retention current 166.2 nA against the retention bench's 164.67 nA (design note Planted faults).
