# Failure: the read-margin model finds no supply floor

The first margin_model run stopped with "mean minus 4 sigma is still above zero at 0.476 V, where the model ends" at tt, and gave no floor.

## Cause

The read voltage of equation 8 in the read-margin reference (section II) is a square-law form that needs overdrive on both the access device and the pull-down, so the model ends at VDD = max(Vth,ax, Vth,n) + 20 mV. With the 0.5 um pull-ups the trip voltage stays near half the supply and the read voltage falls with the supply, so the margin is still positive where the model ends. The mismatch populations confirm this. At tt the simulated mean minus 4 sigma is 130.7 mV at 0.5 V and 50.5 mV at 0.3 V (`python3 sim/margin/study.py supply --corner tt --vdd 0.3,0.35,0.4,0.45`), so the real floor lies below 0.3 V, in subthreshold, where no square-law model holds.

## Fix

margin.supply_floor returns the end of the model's range as the floor when the margin is still positive there, together with a flag. margin_model prints it as floor_mv with floor_at_model_limit = 1 (tt 476, ss 551, ff 391, sf 518, fs 424 mV). A read-failure flag set below this floor is conservative, because the cells still read correctly well below it.

margin_model now also simulates the corner's population at the floor, and the project's row margin_floor_safe holds its mean minus 4 sigma at least 0 mV: at least 80.5 mV over the five corners with VSSA at 25 mV (design note Read-margin model away from the corner's supply).
