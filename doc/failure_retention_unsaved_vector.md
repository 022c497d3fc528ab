# Retention bench stopped on its waveform line

## Failure

In the CI run on commit a7cafef the retention bench gave no figure at any corner: ngspice stopped at the line that writes the waveforms for the datasheet's sleep plot.

## Cause

benches/stimulus.py wrote the plotted vectors (wrdata) and the saved vectors (save) as two separate lists. The retention bench plotted v(pd), which was not saved, and ngspice ends a run at a wrdata line that names a vector it does not hold. The wake bench worked only because its list of saves named v(pd) by hand.

## Fix

control() in benches/stimulus.py now adds every vector named on a wrdata line of the bench to the save line, so a plotted vector cannot be left unsaved. With v(pd) saved, the retention bench prints 48.66 nA at ff, both in `signoff sim signoff/dubhe.toml retention --corner ff` on the bench as committed after a7cafef and in the CI run on commit 148d6b7.
