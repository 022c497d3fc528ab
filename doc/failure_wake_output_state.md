# Wake time not measured: Q already high before the first read

## Failure

With the 100 ms hold, wake at ss read every word back correctly but gave no wake time. The bench reads the all-ones word first and times each Q's rise, and Q0 was already high before that read: it rose at the edge where ISO fell, 18 ns before the read edge, and stayed high.

## Cause

The sense amplifier's set-reset latch is on VDDP, so it powers up in whatever state its own asymmetry gives when the header turns on. While ISO is high the always-on AND gates hold Q at 0, and when ISO falls Q shows that random state. The first read then only drives the bits that differ from it, and a bit that happens to match has no edge to time.

## Fix

An NMOS (1 um by 0.13 um) in dubhe_sense_amp pulls the latch's set node low while ISO is high. The latch therefore leaves isolation holding Q = 0 at every corner, so Q stays 0 from sleep until the first read, and that read drives every bit of the all-ones word. At power-down it overrides the NAND's 1.12 um pull-up in the isolated state, and in sleep its gate, held at VDDC over a collapsed periphery, tunnels about 0.6 nA at ff into VDDC, which is counted with the sequencer's current, not the retention current.

The same run showed a second fault in the measurement: the times of PD falling and of Q rising, both near 0.1 s, lost their difference when subtracted in the control script and gave 0 ns. The wake time is now measured as a delay by trig and targ, from PD falling to each Q rising, and the longest of the sixteen is reported.
