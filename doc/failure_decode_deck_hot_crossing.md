# Decode deck at the hot crossing

## Failure

With the sense amplifier cleared by ISO_B (design note Sense amplifier cleared by ISO_B), the access bench at the crossing row access_crossing_hot_low (ss, 1.08 V, 70 C, output loads 30 % light) stopped in the real-number model's block deck decode_wordline with "timestep too small, trouble with node vddp" at 43.07 ns, as all sixteen sense amplifiers resolved in the second read (`signoff sim signoff/dubhe.toml access --corner ss -j 2`, working tree of 2026-12-27, run access_v5_ss). The same deck ran with the landed column, and with the two thick-oxide pull-downs made thin or left out; a 1 % change of one capacitor still stopped it at the same time.

## Cause

Numerical: Newton does not converge at that point with ngspice's default reltol of 1e-3. With reltol 1e-4 both columns ran and agreed within 1.5 ps, while the default itself moved clock_to_wordline by about 60 ps (5 %) against reltol 1e-4, landed column included.

## Fix

The decode_wordline block deck sets reltol 1e-4 itself (model/model_decks.py); the other block decks and the transistor benches keep the sign-off's options. With it the crossing gave 2.2517 ns (run access_v6_ss), and in the CI attempt of commit 6ce26d8, on the landed sense amplifier, every access run passed with the model within 2.4 % of the transistors. The option stays with the landed sense amplifier, since it makes the model's decode term more accurate and costs the short deck little.
