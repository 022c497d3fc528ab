# Wake at ss with the thick-oxide power switch

## Failure

With the power switch's header and footer made thick oxide (sg13_hv), the VDDP discharge device was made thick oxide too (sg13_hv_nmos, 0.3 um at L = 0.45 um), since HDR_B holds it on through sleep. The wake bench at ss then stopped with "timestep too small, trouble with node clk" at 1.388 us, about 1.2 us after the header turned off, while VDDP was still falling (`signoff sim signoff/dubhe.toml wake --corner ss -j 1`, working tree of 2026-12-27, run wake_v2_ss).

## Cause

A thick-oxide NMOS of that size carries about a tenth of the thin-oxide device's current, and VDDP's decoupling grew from 15 to 24 pF in the same change (design review C4), so VDDP fell for microseconds instead of a few hundred nanoseconds. Every gate on VDDP passes through its high-gain region on the way down, and the longer it stays there the more likely Newton fails at one time point, as in the design notes Non-convergence while VDDP powers up and Non-convergence when ISO falls. The run gave no waveform, so the voltage of VDDP at the failure is not known; the cause is inferred from the change that ended it.

## Fix

The discharge device stays thin oxide (sg13_lv_nmos, 0.3 um at L = 0.13 um). Its gate current in sleep, with HDR_B high and its channel at 0, is about 0.17 nA at ff (0.039 um2 at 4.39 nA/um2), which the sleep budget carries. With it the same bench ran to the end at ss: wake 83.24 ns, 64 of 64 bits (run wake_v3_ss, same day).
