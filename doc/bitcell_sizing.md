# Bitcell sizing and the read-margin model

The 6T bitcell (dubhe_bitcell) is checked for read stability with an analytical model of its read margin, fitted at each corner to ngspice DC sweeps of the cell and compared with a fixed-seed mismatch population of the same cell. The model follows "Analytical Modeling of Read Margin Probability Distribution Function of SRAM Cells in Presence of Process Variations and NBTI Effect" (Afzal, Afzali-Kusha and Pedram), sections II and III. Every figure below is from ngspice on the schematic netlist build/dubhe_bitcell.spice, and each table names the command that made it.

## Cell

| Role | Devices | W (um) | L (um) | Threshold sigma (mV) |
|---|---|---:|---:|---:|
| pull-up | XMpul, XMpur | 0.15 | 0.50 | 8.03 |
| pull-down | XMpdl, XMpdr | 0.30 | 0.13 | 19.75 |
| access | XMaxl, XMaxr | 0.15 | 0.13 | 27.93 |

The lengths and widths come from the leakage sweep (the design note Retention operating point). Threshold sigma is A_VT over the root of W L, with the kit's mismatch parameters sg13g2_lv_nmos_delvto_mm = 3.9 mV um and sg13g2_lv_pmos_delvto_mm = 2.2 mV um (libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib, used by the mos_*_mismatch sections of cornerMOSlv.lib). The kit's mismatch also varies mobility (factuo, 0.5 % um), width (4 nm) and length (2 nm). The model leaves these out, and the populations include them.

## Read margin

During a read, WL, BL and BLB are at VDD and the pull-down sources at VSSA. The node that holds 0 rises to the read voltage V_read, set by the access device against the pull-down. The margin of that side is the trip voltage V_trip of the opposite inverter, loaded by its own access device, less V_read (section II, equation 1). The margin of a cell is the smaller of its two sides.

Both benches and the model's fit measure V_read and V_trip in the same way. Each storage node is forced through a 1 S behavioural conductance that a control source switches on or off, so one deck forces q in one DC sweep and qb in the next. The forced node sweeps from VDD to 0. The other node gives V_read at the first point (forced node at VDD, as section II assumes) and V_trip where the two nodes cross, found by linear interpolation between 4 mV steps.

## Model

| Quantity | Form | Source |
|---|---|---|
| read voltage | V_read = VSSA + k (VDD - VSSA - Vth,ax)^2 / (2 (VDD - VSSA - Vth,n - b VSSA)) | section II, equation 8, with the cell supply VDD - VSSA |
| trip voltage | V_trip = a1 VDD - a2 Vth,p + a3 Vth,n + a4 Vth,ax + a5 VSSA | section II, equation 10, and a5 for VSSA |
| each side | Gaussian, linear in the six thresholds, with the second-order mean shift of V_read | section III, equations 15 to 31 |
| the cell | minimum of the two correlated sides, density P1 + P2 | section III, equations 47 to 50 |

At VSSA = 0 the forms are those of the reference. Thresholds are magnitudes. The nominal thresholds at each corner are the PSP model's own vth output of a single device of each role at |VDS| = 50 mV, and b is the pull-down's body-effect slope from the same output at VSB = 0.1 V.

k and a1 to a4 are least-squares fits to 21 nominal cells at the corner, both halves of each: six cells at VDD of 0.75, 0.85, 0.95, 1.0, 1.05 and 1.15 times the corner supply, and twelve at the corner supply with thresholds shifted by -50, -25, 25 and 50 mV (the pull-up, pull-down or access of q's inverter, which sets q's trip voltage, together with the pull-down or access of qb, which sets qb's read voltage). The threshold shift is the PSP instance parameter delvto of the device inside the kit's sg13_lv subcircuit, set with `alter @n.xcellN.DEVICE.nsg13_lv_nmos[delvto]` on top of the device's own mismatch draw. a5 is fitted to cells at VSSA = 25, 50 and 100 mV. Equation 10 has no constant term, so the four coefficients absorb the offset between the supply slope and the threshold slopes, and their values move between corners more than the margin does.

The two sides share devices: the pull-down and access of one node set that node's read voltage and also load the inverter whose trip decides the other side. The sides are therefore strongly anti-correlated (correlation -0.69 to -0.95), and the minimum is computed for the correlated pair rather than for independent sides.

The model's prediction is mean minus 4 sigma of the per-cell minimum, which is what read_margin prints. In a Monte Carlo of the model's own equations (model/test_margin_model.py) the linearised sigma of the minimum is about 2 % below that of the equations, because of the curvature of V_read.

## Results at VSSA = 0

`signoff sim signoff/dubhe.toml margin_model -j 2` (2 min 12 s for the five corners, 38 to 55 s a corner with two running at once). The population is 400 cells with mismatch, seed 7.

| Corner | k | a1 | a2 | a3 | a4 | a5 | Vth,p / Vth,n / Vth,ax (mV) |
|---|---:|---:|---:|---:|---:|---:|---|
| tt, 1.2 V, 27 C | 0.423 | 0.473 | 0.080 | 0.457 | -0.375 | 0.543 | 391 / 456 / 442 |
| ss, 1.08 V, 0 C | 0.446 | 0.442 | 0.253 | 0.521 | -0.203 | 0.621 | 466 / 528 / 531 |
| ff, 1.32 V, 70 C | 0.428 | 0.464 | 0.055 | 0.462 | -0.383 | 0.564 | 288 / 371 / 344 |
| sf, 1.08 V, 0 C | 0.443 | 0.400 | 0.215 | 0.549 | -0.180 | 0.655 | 366 / 498 / 493 |
| fs, 1.08 V, 70 C | 0.447 | 0.482 | 0.062 | 0.441 | -0.409 | 0.533 | 396 / 404 / 383 |

| Corner | Predicted mean (mV) | Simulated mean (mV) | Error (%) | Predicted sigma (mV) | Simulated sigma (mV) | Error (%) | Predicted mean - 4 sigma (mV) |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 401.1 | 401.8 | 0.20 | 11.71 | 11.60 | 0.94 | 354.2 |
| ss | 390.6 | 390.9 | 0.07 | 11.87 | 12.04 | 1.40 | 343.1 |
| ff | 405.9 | 407.2 | 0.32 | 11.91 | 12.09 | 1.45 | 358.2 |
| sf | 393.7 | 393.4 | 0.07 | 12.19 | 12.24 | 0.43 | 345.0 |
| fs | 340.6 | 341.6 | 0.28 | 12.21 | 11.79 | 3.60 | 291.8 |

The rows margin_model_mean (at most 10 %) and margin_model_sigma (at most 20 %) are met at every corner.

The read_margin bench, 200 cells in each of two samples (`signoff sim signoff/dubhe.toml read_margin -j 2`, 1 min 47 s for the ten runs), and the aged bench (`signoff sim signoff/dubhe.toml read_margin_aged -j 2`, 1 min 45 s), printed rm_m4s_mv. The aged bench raises the threshold of the pull-up on q (XMpul) by 50 mV in every cell, through the same delvto alter on top of the device's own mismatch draw, so the margin while qb holds 0 is the one that ages. The model takes the same shift as V_nbtii of section III.

| Corner | read_margin, samples 1 and 2 (mV) | read_margin_aged, samples 1 and 2 (mV) | Model, aged (mV) |
|---|---|---|---:|
| tt | 350.2, 354.9 | 347.3, 352.4 | 351.9 |
| ss | 341.7, 345.3 | 332.5, 338.8 | 333.5 |
| ff | 354.6, 358.6 | 353.1, 357.0 | 356.7 |
| sf | 343.4, 347.1 | 334.9, 340.8 | 337.2 |
| fs | 287.9, 293.2 | 286.0, 291.6 | 290.0 |

The row read_margin (at least 40 mV) is met with 248 mV to spare at fs, and the stretch row read_margin_aged (above 0) is met. The weak pull-up costs 1.6 to 8 mV. Its effect is a2 times the shift, and a2 is small at tt, ff and fs because the 0.5 um pull-up is weak against the access device.

## Raised VSSA during a read

A read of 16 cells at once draws the read current of a whole word through the footer, so VSSA rises during the read. The margin falls by about 0.3 of that rise. `signoff sim signoff/dubhe.toml read_margin --at vssa=0.02,0.05 -j 2` (3 min 26 s for the twenty runs) printed rm_m4s_mv, and margin_model printed the model's value at the same VSSA:

| Corner | VSSA 0, bench (mV) | VSSA 0, model (mV) | VSSA 20 mV, bench (mV) | VSSA 20 mV, model (mV) | VSSA 50 mV, bench (mV) | VSSA 50 mV, model (mV) |
|---|---|---:|---|---:|---|---:|
| tt | 350.2, 354.9 | 354.2 | 344.0, 348.8 | 348.7 | 334.8, 339.8 | 340.4 |
| ss | 341.7, 345.3 | 343.1 | 336.7, 340.1 | 339.3 | 329.4, 332.6 | 333.6 |
| ff | 354.6, 358.6 | 358.2 | 349.4, 353.5 | 353.2 | 341.5, 345.7 | 345.5 |
| sf | 343.4, 347.1 | 345.0 | 338.8, 342.5 | 341.8 | 332.3, 335.8 | 337.0 |
| fs | 287.9, 293.2 | 291.8 | 281.9, 287.3 | 286.2 | 272.8, 278.4 | 277.7 |

Run the bench at the VSSA peak that a whole-macro read shows with `signoff sim signoff/dubhe.toml read_margin --at vssa=PEAK`. The same option reaches margin_model as SIGNOFF_VSSA: `signoff sim signoff/dubhe.toml margin_model --corner tt --at vssa=0.05` (49 s) predicted 340.4 mV and simulated 340.3 mV over its 400 cells, with mean and sigma errors of 0.23 and 1.76 %. At tt the margin stays above 268 mV up to VSSA = 300 mV (study below), so the footer's drop during a read is not a read-stability concern.

## Supply floor

The supply floor is where the model's mean minus 4 sigma reaches zero. Equation 8 holds only while both NMOS keep some overdrive, so the model ends at VDD = max(Vth,ax, Vth,n) + 20 mV. At every corner the predicted mean minus 4 sigma is still well above zero there, so margin_model prints that end as floor_mv (tt 476, ss 551, ff 391, sf 518, fs 424 mV) and floor_at_model_limit = 1. The printed floor is therefore conservative. The populations hold their margin much lower (`python3 sim/margin/study.py supply --corner tt --vdd 0.3,0.35,0.4,0.45,0.5,0.6,0.7,0.9,1.2`, about 17 s a point, 200 cells):

| VDD (V) | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 | 0.60 | 0.70 | 0.90 | 1.20 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| simulated mean - 4 sigma, tt (mV) | 50.5 | 70.6 | 90.8 | 111.0 | 130.7 | 167.0 | 199.8 | 260.8 | 355.9 |
| model mean - 4 sigma, tt (mV) | | | | | 153.3 | 193.1 | 221.4 | 275.1 | 354.2 |

At 0.9 V and below, the model, fitted from 0.9 to 1.38 V at tt, overstates the margin by 14 to 26 mV (5 to 17 %).

## Sizing

The read margin does not limit the cell. The worst corner, fs, keeps 288 mV at mean minus 4 sigma against the limit of 40 mV and the design target of 70 mV, so the leakage sweep's lengths and widths stand and the model asks for no other widths. The cell has room to shrink if leakage or area needs it. A what-if copy of the cell with the pull-downs at the minimum width of 0.15 um (cell ratio 1), made by the study script and not by the schematic, still keeps 248.7 mV at fs and 308.1 mV at ss (simulated, 200 cells, seed 7), and the model predicts 248.0 and 311.1 mV with k fitted again at 0.54 and 0.52. Commands: `python3 sim/margin/study.py supply --corner fs --widths pull_down=0.15` (29 s) and the same with `--corner ss` (22 s).

| Pull-down W (um) | fs, simulated (mV) | fs, model (mV) | ss, simulated (mV) | ss, model (mV) |
|---:|---:|---:|---:|---:|
| 0.30 (the cell) | 294.4 | 291.8 | 342.7 | 343.1 |
| 0.15 (what-if) | 248.7 | 248.0 | 308.1 | 311.1 |

The 0.30 um row is from margin_model's 400-cell population; the 0.15 um row from the study's 200 cells.

The highest clamp voltage that keeps the hold margin in sleep is not given by this model. In sleep WL is low, so the access devices are off and equations 8 and 10, fitted with the access device on, do not describe the hold state. The hold_sleep bench measures that margin.

## Commands

| Purpose | Command | Time |
|---|---|---|
| model against population, one corner | `signoff sim signoff/dubhe.toml margin_model --corner tt` | 39 to 54 s |
| model against population, all corners | `signoff sim signoff/dubhe.toml margin_model -j 2` | 2 min 12 s |
| read margin, one corner, two samples in turn | `signoff sim signoff/dubhe.toml read_margin --corner fs -j 1` | 45 s |
| read margin, all corners, two samples | `signoff sim signoff/dubhe.toml read_margin -j 2` | 1 min 47 s |
| read margin at raised VSSA | `signoff sim signoff/dubhe.toml read_margin --at vssa=0.02,0.05 -j 2` | 3 min 26 s |
| aged read margin | `signoff sim signoff/dubhe.toml read_margin_aged -j 2` | 1 min 45 s |
| model tests (two need ngspice) | `python3 -m pytest -q model` | 6 s |
| write both benches again after the cell changes | `python3 model/write_margin_benches.py` | 1 s |
| supply, VSSA and width studies outside CI | `python3 sim/margin/study.py supply\|vssa --corner C [--vdd V,..] [--vssa V,..] [--widths role=um]` | 17 to 25 s a point |

The VSSA study at tt (`python3 sim/margin/study.py vssa --corner tt --vssa 0,0.02,0.05,0.1,0.2,0.3`, 98 s) gave simulated mean minus 4 sigma of 355.9, 349.9, 340.9, 326.1, 298.1 and 272.5 mV against the model's 354.2, 348.7, 340.4, 326.4, 298.1 and 268.8 mV.
