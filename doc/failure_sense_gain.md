# Sense amplifier offset set by the latch devices

With the bitlines at VDD the input pair starts with 0.7 to 0.8 V of overdrive and falls into triode as soon as the latch NMOS turn on. Little differential signal builds up on the internal nodes before regeneration, so a threshold error in a latch NMOS appears at the input about twice as large. The first sizing (input pair 2u/0.5u, latch NMOS 1u/0.13u, latch PMOS 1u/0.13u, tail 2u/0.13u) gave an offset sigma of 32.9 mV over 30 samples at tt, against the specification's 12 mV. The latch NMOS alone, at 0.13 um2 and about 2 mV of input offset per mV of threshold, accounted for 21 mV each.

`python3 sim/sense/offset_sensitivity.py --corner CORNER` shifts one device's threshold by 10 mV at a time on nominal models and reports each device's share of the sigma. A weaker tail, a longer input device or a larger input overdrive left the latch NMOS near 2 mV per mV. Minimum-length input devices (8u/0.13u, 1.04 um2) helped a little, because their higher threshold leaves less overdrive with the gates at VDD. The fix is area. The latch NMOS are now 8u/0.4u (3.2 um2) and the latch PMOS 4u/0.3u, and the tail is 2u/0.13u.

| Corner | Latch NMOS, mV per mV | Input pair, mV per mV | Sigma from thresholds | Sigma over 30 samples |
|---|---|---|---|---|
| tt | 1.57 | 1.0 | 7.3 mV | 6.4 mV |
| ss | 1.23 | 1.0 | 6.6 mV | 5.4 mV |
| ff | 1.96 | 1.0 | 8.2 mV | 8.6 mV |

ff stays above the 8 mV design target and inside the 12 mV limit. The larger latch costs SAE-to-Q delay, which is 0.63 to 0.67 ns at ss.
