# Non-convergence when ISO falls

## Failure

After the sense amplifiers gained their input isolation devices, access at ff and wake at ss stopped with "timestep too small, trouble with node vdd" 0.7 to 1.5 ns after the edge at which the sequencer reaches ACTIVE and ISO falls. access at tt still ran. Replacing the sixteen pairs of isolation devices by 1 ohm let the same deck run, so the event is the isolation devices turning on while the always-on gates release WLEN, SAE and PCH_B.

## Cause

ngspice took a 200 ps step while ISO was still falling (from 120.61 to 120.81 ns in access at ff). Newton did not converge from the prediction at the end of that step, and ngspice cut the step down to its floor without recovering. The local truncation error test had allowed the long step because it weighs the error against trtol = 7, ngspice's default.

## Fix

The sign-off's ngspice options add `trtol=3`, which shortens the steps that the truncation error test allows. Each of the following let access at ff run to the end: trtol=3 (211 s, t_access 1.275 ns), trtol=1 (350 s, 1.263 ns), reltol=1e-4, a 0.1 ns largest step, and trapezoidal integration (155 s, 1.315 ns). Trapezoidal integration brings back the header turn-on failure at ss, and trtol=1 doubles every whole-macro run (access at tt from 147 s to 308 s), so trtol=3 is the choice. The macro is unchanged. Runs: the access and wake decks of `signoff sim` rerun by hand with each option, tt, ff and ss.
