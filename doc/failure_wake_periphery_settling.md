# Periphery supply not settled after a 20 ms hold at ss

## Failure

With the sense-amplifier inputs isolated, wake at ss (1.08 V, 0 C) gave no figure: its settle check found VDDP still 46 mV from its settled value after the 20 ms hold (88 mV at the end of the hold, falling 9.9 and then 8.4 mV in the last two 2 ms intervals). VSSA had settled to within 0.02 mV.

## Cause

Before the isolation devices, the sense amplifiers' input gates tunnelled current from the precharged bitlines into the periphery and held VDDP near 465 mV at ss. Without that path, VDDP falls to where the header's off current balances the periphery's own leakage, and at ss and 0 C both are a few pA, so the last tens of millivolts take a time constant of about 12 ms. The check did what R5 and S1 ask of it: the bench would otherwise have woken a periphery that was still partly charged.

## Fix

The sleeping benches (func, wake and retention) now hold for 100 ms, set by `HOLD` in the Makefile, so the 46 mV left at 20 ms decays to well under 1 mV. The settle samples scale with the hold. Since ngspice's largest step is a fixed fraction of the hold, the run time barely changes.
