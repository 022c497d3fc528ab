# Retention bench meters

## Failure

The retention bench reads each always-on group's current from its pins: the top level is copied with the VDDC and ISO pin of each instance split off through a meter. With a 0 V voltage source as the meter, the retention run at ff did not finish within its 20 minutes, on the landed circuits and on the new ones alike (runs ret_base_ff and ret_v1_ff, `signoff sim signoff/dubhe.toml retention --corner ff -j 1`, 2026-12-27), where the CI run of fb7d716 took 351 s.

## Cause

Cut to the first 20 us of the hold and run side by side by hand in ngspice, the deck with no meter and the deck with meters on the ISO pins alone each took about 355 s; every deck with a 0 V source in a VDDC branch, even one on the sequencer alone, was still running after more than three times as long. The same deck with 1 ohm resistors in place of the VDDC sources took 369 s. Why ngspice slows down with a voltage source in the VDDC branches was not found.

## Fix

Every meter is a 1 ohm resistor, and the bench reads its current (`@r.xdut.rmeter_...[i]`). At the sleep currents measured, under 100 nA, a meter drops less than 0.1 uV.
