# Read-margin model away from the corner's supply

The read-margin model (model/margin.py) follows section II and III of "Analytical Modeling of Read Margin Probability Distribution Function of SRAM Cells in Presence of Process Variations and NBTI Effect". Its supply floor is the end of the model's range: 20 mV of overdrive on both NMOS of the read, with VSSA at 25 mV. The floor is not a measured failure, and the real-number model flags read failures below it. The bench margin_model therefore checks the model at three supplies of each corner, and a fixed-seed population at the floor must show that the cells still read there (design review L8).

## Bench

margin_model (model/margin_bench.py) runs at each corner in this order:

| Step | Deck | Cells | What it gives |
|---|---|---:|---|
| Thresholds | thresholds | 4 devices | threshold of each role and the pull-down's body-effect slope |
| Reference fit | fit | 21 | k and a1 to a5 over the supply sweep 0.75 to 1.15 VDD (the reference's single set) |
| Ladder fit | ladder | 15 per rung | knee from the lowest rung, then k and a1 to a5 at each rung |
| Population at VDD | population | 400 | simulated mean and sigma at the corner's supply |
| Population at the floor | population_floor | 400 | the same cells at the floor supply |
| Population at 0.8 VDD | population_low | 400 | the same cells at 0.8 VDD |

The three populations use the corner's seed (SIGNOFF_SEED, or 7) and the same 400 cells. The decks differ only in their supply, so each cell keeps its mismatch draw at all three supplies. The ladder's rungs are the end of the model's range and 0.6, 0.7, 0.9, 1.0 and 1.15 VDD, where each is at least 20 mV above the end. The floor is a rung. 0.8 VDD is not a rung, so the check there also covers the interpolation between rungs.

The bench prints these figures for the two away-from-VDD populations, with PREFIX floor or low:

| Figure | Unit | Meaning |
|---|---|---|
| PREFIX_vdd_mv | mV | supply of the population |
| PREFIX_mean_mv, PREFIX_sigma_mv | mV | simulated mean and sigma of the per-cell minimum margin |
| PREFIX_m4s_mv | mV | simulated mean minus 4 sigma |
| PREFIX_predicted_mean_mv, PREFIX_predicted_sigma_mv | mV | the model's mean and sigma at that supply |
| PREFIX_mean_error_pct, PREFIX_sigma_error_pct | % | the model's error as a share of the simulated figure |
| knee_mv | mV | fitted overdrive knee |
| ladder_rungs | rungs | number of supplies in the ladder |

## Rows

The project's own rows in signoff/dubhe.toml hold at every corner. Their limits are those of the locked rows margin_model_mean and margin_model_sigma.

| Row | Figure | Limit |
|---|---|---|
| margin_floor_safe | floor_m4s_mv | at least 0 mV |
| margin_model_floor_mean | floor_mean_error_pct | at most 10 % |
| margin_model_floor_sigma | floor_sigma_error_pct | at most 20 % |
| margin_model_low_mean | low_mean_error_pct | at most 10 % |
| margin_model_low_sigma | low_sigma_error_pct | at most 20 % |

## Model extension

The reference's model alone misses at the floor. At the floor, the square law of equation 8 leaves the tail cells of the population below threshold: with sigma_n about 20 mV, a cell 1 sigma slow has no overdrive left on its pull-down. Equation 10's threshold slopes also change with the supply. At tt the pull-up's slope a2 is 0.08 at 1.2 V and 0.31 at the floor, and the access device's slope a4 is -0.38 and -0.17. The model was extended in two steps, both written beside the reference's equations in margin.py's docstrings:

| Extension | Equation | Fitted from |
|---|---|---|
| Smooth overdrive | each overdrive V of equation 8 becomes u(V) = knee ln(1 + exp(V / knee)), the EKV interpolation with knee = 2 n kT/q; the derivatives of section III take u' and u'' by the chain rule | read voltages at the lowest rung, k and knee by least squares |
| Coefficients at several supplies | k of equation 8 and a1 to a5 of equation 10 at each rung, linear in VDD between rungs, the end rung held outside the ladder | each rung's 15 cells: nominal, each role shifted by -50, -25, 25 and 50 mV, VSSA at 25 and 50 mV |

With knee 0 and no ladder, the model is the reference's. Fit keeps the reference's single set in k and a1 to a5, and predict uses the ladder's rungs in their place. The signatures of characterise, predict and supply_floor are unchanged. The fitted knee is 76 mV at ss, 80 mV at sf, 90 mV at tt, 101 mV at fs and 103 mV at ff.

The floor does not move. The model's range ends where it did, and the margin is still positive there at every corner, so supply_floor returns the end of the range with the flag set: tt 504.1 mV, ss 576.5 mV, ff 419.2 mV, sf 545.4 mV and fs 452.2 mV, with VSSA at 25 mV.

## Results

Command: `signoff sim signoff/dubhe.toml margin_model --corner CORNER` for tt, ss, fs, sf and ff, run one after another on 2026-12-26 on commit 7f836e0. Each run took 145 s to 201 s (run_s), against about 45 s before the ladder and the two extra populations.

Population at the floor, 400 cells:

| Corner | Floor (mV) | Mean (mV) | Sigma (mV) | Mean - 4 sigma (mV) | Model mean (mV) | Model sigma (mV) | Mean error | Sigma error |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 504.1 | 183.66 | 15.23 | 122.75 | 185.29 | 13.11 | 0.89 % | 13.90 % |
| ss | 576.5 | 236.76 | 15.67 | 174.09 | 239.08 | 12.76 | 0.98 % | 18.53 % |
| ff | 419.2 | 140.14 | 14.91 | 80.51 | 141.60 | 13.42 | 1.04 % | 10.01 % |
| sf | 545.4 | 248.73 | 16.47 | 182.85 | 251.44 | 14.00 | 1.09 % | 15.00 % |
| fs | 452.2 | 139.84 | 14.07 | 83.54 | 141.42 | 13.10 | 1.13 % | 6.90 % |

Population at 0.8 VDD, 400 cells:

| Corner | Supply (mV) | Mean (mV) | Sigma (mV) | Mean - 4 sigma (mV) | Model mean (mV) | Model sigma (mV) | Mean error | Sigma error |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 960 | 319.42 | 11.97 | 271.53 | 317.34 | 12.25 | 0.65 % | 2.30 % |
| ss | 864 | 325.61 | 13.70 | 270.79 | 325.99 | 13.75 | 0.12 % | 0.35 % |
| ff | 1056 | 322.79 | 11.74 | 275.84 | 321.75 | 12.27 | 0.32 % | 4.52 % |
| sf | 864 | 340.52 | 14.40 | 282.93 | 340.34 | 14.29 | 0.05 % | 0.74 % |
| fs | 864 | 267.36 | 12.02 | 219.29 | 266.27 | 12.74 | 0.41 % | 6.00 % |

At the corner's supply the locked rows read mean 0.06 %, 0.10 %, 0.14 %, 0.09 % and 0.07 % and sigma 1.34 %, 3.28 %, 0.99 %, 3.43 % and 3.58 % at tt, ss, ff, sf and fs. Every row is met at the five corners. The least safe floor is at ff (80.5 mV) and fs (83.5 mV).

The reference's model alone, fitted as the bench fitted it at commit afb5e29 and compared with the same populations (a scratch script calling margin_bench.characterise and simulate_population, 2026-12-26), read:

| Corner | Supply | Mean error | Sigma error |
|---|---|---:|---:|
| tt | floor, 504.1 mV | 2.0 % | 24.6 % |
| tt | 0.8 VDD | 3.7 % | 1.5 % |
| fs | floor, 452.2 mV | 11.7 % | 82.0 % |
| fs | 0.8 VDD | 3.8 % | 2.8 % |

## Limits

The model's sigma at the floor is low at every corner, by 7 % to 19 %. ss, at 18.5 %, is closest to the row's 20 %. The read voltage bends near threshold, which skews each side of the cell towards low margins. Section III's Gaussian sides leave out that skew, and its linearisation leaves out the bend. In the known-answer test at the end of the range, the analytical sigma of the minimum is about 22 % below a Monte Carlo of the same equations. At tt, a Monte Carlo of the fitted equations gives 16.8 mV at the floor, against 15.2 mV from the population and 13.1 mV from the analytical model. If a change to the cell moves the floor's sigma error past 20 %, the next step is to take the minimum's sigma from the skewed sides rather than from Gaussian ones.

The real-number model (rtl/) ports predict for a fit without a ladder. Its parameter file holds the reference's single set, which has no knee or rungs. Its flag agrees with supply_floor as long as the floor is the end of the range, but its margin_mean and margin_sigma are those of the reference's model.
