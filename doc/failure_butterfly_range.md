# Hold margin: butterfly traced beyond the supply rails

## Failure

The first version of the hold-margin measurement swept the rotated coordinate u from -0.95 to 0.95 V at every corner. Outside the band where both storage nodes can lie between VSSA and VDD, the forcing source drives a node beyond a rail, the two traced curves separate without bound, and the largest diagonal between them is not a lobe of the butterfly. The first runs gave lobes of 684 mV at ss with 0.66 V across the cell.

## Fix

benches/hold_sleep.sp sweeps u only over plus and minus (VDD - VSSA)/sqrt(2), and drops every point at which either storage node lies more than 2 mV outside VSSA to VDD. A check against the largest square found directly from the two transfer curves agreed to 0.1 mV (290 mV at ss with VSSA at 0.42 V).
