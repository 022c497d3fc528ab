# Isolation clamps of minimum size

## Failure

The first isolation clamps were all sg13_hv_nmos of 0.3 um at L = 0.45 um. In the wake bench at ss, while VDDP ramped up with ISO high, SAE_I rose to 80.2 mV and its clamp carried 2.83 uA, against 100 mV for the row isolation_held; WLEN_I reached 42.3 mV and WEN_I 32.0 mV, and the Q pins under 5 mV (`signoff sim signoff/dubhe.toml wake --corner ss -j 1`, working tree of 2026-12-27, run wake_v3_ss).

## Cause

SAE_I, WEN_I and PCH_B come through a two-stage buffer (and2_1 then buf_4 or buf_8) and WLEN_I through an and2_2. As VDDP rises from 0, the buffer's output PMOS turns on before its input stage has pulled its gate up, and it pulls the net up against the clamp for a few nanoseconds. The Q pins' gates are a single and2_1, whose output stage follows its input stage.

## Fix

The four buffered controls' clamps are 1 um wide, three times stronger; the Q pins keep 0.3 um. With them the highest isolated net was 57.1 mV at sf (run wake_v4_sf) and 41.5 mV at ss in the CI attempt of commit 6ce26d8, with at most 6.1 uA in a clamp for those nanoseconds. The clamps' gates add no sleep current, since they are thick oxide.
