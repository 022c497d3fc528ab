# Retention operating point

In sleep the header cuts VDDP from VDD and the footer opens, so the pull-down sources of every bitcell (VSSA) rise until the array leakage that flows into VSSA is carried to VSS by the clamp and by the footer's off current. The settled VSSA is therefore not set by a reference. It is the crossing of the array's falling current with the clamp's rising current, and it moves with process and temperature. The cell and the clamp are sized so that this crossing sits between 0.40 and 0.45 V at ff, 1.32 V and 70 C, where leakage is highest.

Every figure below is from ngspice with the kit's sg13_lv and sg13_hv models, on the netlists that `make netlist` writes from xschem/. The scripts are under sim/leakage/ and write their tables to build/leakage/. The command that made each table is given under it.

## Devices

### Bitcell (dubhe_bitcell)

| Device | W (um) | L (um) | Reason |
|---|---:|---:|---|
| pull-down, Mpdl and Mpdr | 0.30 | 0.13 | lowest NMOS off current per um is at the minimum length |
| access, Maxl and Maxr | 0.15 | 0.13 | minimum width, cell ratio 2 |
| pull-up, Mpul and Mpur | 0.15 | 0.50 | PMOS off current falls with length; 0.5 um keeps the read-margin proxy above 270 mV at ff and fs |

Ports are BL BLB WL VDD VSSA VSS and the storage nodes are q and qb. The NMOS bodies are on VSS and the pull-down sources on VSSA, so in sleep the off pull-down sees a source-to-body bias equal to VSSA. The widths are a first cut; the read-margin model may ask for others.

### Power switch (dubhe_power_switch)

| Device | Type | W (um) | L (um) | Fingers | Connection |
|---|---|---:|---:|---:|---|
| Mheader | lv PMOS | 9 | 0.18 | 6 | VDD to VDDP, gate HDR_B |
| Mfooter | lv NMOS | 40 | 0.13 | 20 | VSSA to VSS, gate FTR |
| Mclamp_top | lv NMOS | 0.3 | 0.13 | 1 | diode from VSSA to clamp_mid |
| Mclamp_bottom | lv NMOS | 0.3 | 0.13 | 1 | diode from clamp_mid to VSS |

Ports are VDD VDDP VSSA VSS HDR_B FTR.

## Off current against length

The lv NMOS has a strong reverse short-channel effect. Its off current per um rises sevenfold from 0.13 um to 0.7 um and then falls slowly, so every NMOS in the cell, the footer and the clamp is at the minimum length. The lv PMOS behaves normally and leaks less as it gets longer.

Off current per um of width, Vgs = 0, at ff, 1.32 V, 70 C (pA/um):

| L (um) | N, Vds 1.32 V | N, Vds 0.45 V | N W = 0.3 um, Vds 1.32 V | P, Vds 1.32 V | P, Vds 0.45 V | P W = 0.3 um, Vds 1.32 V |
|---:|---:|---:|---:|---:|---:|---:|
| 0.13 | 1085 | 526 | 1006 | 2547 | 1277 | 3250 |
| 0.15 | 1530 | 763 | 1480 | 1302 | 813 | 1899 |
| 0.18 | 2429 | 1244 | 2517 | 730 | 541 | 1161 |
| 0.2 | 3066 | 1595 | 3312 | 569 | 450 | 928 |
| 0.25 | 4539 | 2438 | 5325 | 381 | 329 | 631 |
| 0.3 | 5692 | 3139 | 7088 | 298 | 267 | 489 |
| 0.4 | 7086 | 4067 | 9541 | 219 | 203 | 349 |
| 0.5 | 7676 | 4537 | 10854 | 179 | 167 | 279 |
| 0.7 | 7784 | 4798 | 11669 | 136 | 126 | 204 |
| 1 | 7158 | 4597 | 11247 | 103 | 94 | 149 |
| 1.5 | 6001 | 4022 | 9817 | 75 | 67 | 106 |
| 2 | 5113 | 3525 | 8557 | 60 | 52 | 83 |

The same at tt, 1.2 V, 27 C (pA/um):

| L (um) | N, Vds 1.2 V | N, Vds 0.45 V | N W = 0.3 um, Vds 1.2 V | P, Vds 1.2 V | P, Vds 0.45 V | P W = 0.3 um, Vds 1.2 V |
|---:|---:|---:|---:|---:|---:|---:|
| 0.13 | 26.4 | 12.8 | 18.9 | 46.3 | 22.8 | 48.9 |
| 0.15 | 35.9 | 18.1 | 25.4 | 27.4 | 16.7 | 33.3 |
| 0.18 | 57.6 | 30.2 | 41.3 | 17.2 | 12.3 | 22.6 |
| 0.2 | 74.2 | 39.6 | 54.1 | 14.0 | 10.6 | 18.6 |
| 0.25 | 116.3 | 64.2 | 89.2 | 10.0 | 8.1 | 13.1 |
| 0.3 | 153.9 | 87.3 | 123.2 | 8.0 | 6.6 | 10.3 |
| 0.4 | 209.4 | 123.5 | 178.4 | 6.1 | 5.1 | 7.4 |
| 0.5 | 242.8 | 147.3 | 215.8 | 5.1 | 4.2 | 6.0 |
| 0.7 | 271.8 | 171.6 | 254.7 | 4.1 | 3.2 | 4.5 |
| 1 | 276.1 | 181.1 | 270.7 | 3.3 | 2.4 | 3.5 |
| 1.5 | 257.6 | 175.8 | 263.0 | 2.6 | 1.7 | 2.7 |
| 2 | 235.9 | 165.3 | 246.7 | 2.2 | 1.4 | 2.3 |

Gate current with the gate at VDD over grounded source, drain and body (pA/um2):

| Device | ff, 1.32 V, 70 C | tt, 1.2 V, 27 C |
|---|---:|---:|
| lv NMOS 1 x 1 um | 4394 | 517 |
| lv NMOS 2 x 0.5 um | 4409 | 510 |
| lv NMOS 0.5 x 2 um | 4698 | 563 |
| lv NMOS 4 x 0.25 um | 4223 | 475 |
| lv NMOS 1 x 1 um, gate at 0.9 V | 528 | 103 |
| lv PMOS 1 x 1 um, well at 0 | 11.0 | 1.8 |
| hv NMOS 2 x 0.5 um | 0 | 0 |

The kit's hv NMOS model gives no gate current. Command: `make -C sim/leakage sweep` (sweep_off_current.py).

## Cell lengths

With the pull-downs and access devices at 0.13 um, the pull-up length sets most of the cell's sleep current. The table gives the current that one cell sends into VSSA with VSSA held at 0.42 V, q high, WL at 0 and both bitlines at VDD, beside a read-margin proxy (trip voltage of one inverter minus the read voltage of the low node with WL at VDD, no mismatch).

| Pull-up L (um) | Sleep ff (pA) | Off pull-down ff (pA) | Off pull-up ff (pA) | Sleep tt (pA) | Proxy ff (mV) | Proxy tt (mV) | Proxy ss (mV) | Proxy sf (mV) | Proxy fs (mV) |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.13 | 347 | 50 | 291 | 2.8 | 400 | 410 | 395 | 433 | 315 |
| 0.3 | 192 | 50 | 134 | 3.2 | 317 | 372 | 401 | 408 | 287 |
| 0.5 | 126 | 50 | 67 | 2.6 | 284 | 354 | 395 | 397 | 270 |
| 1 | 93 | 50 | 30 | 2.9 | 243 | 329 | 383 | 379 | 246 |
| 2 | 85 | 50 | 15 | 4.4 | 205 | 302 | 368 | 360 | 220 |

At 0.5 um the cell leaks 126 pA at ff, well inside the 0.31 nA a cell of the budget. The off pull-down carries only 50 pA although it is twice as wide as the pull-up, because VSSA biases its source 0.42 V above its body. Going to 1 um saves 33 pA a cell (8.5 nA for the array) and costs 40 mV of proxy margin at ff and 24 mV at fs. Command: `make -C sim/leakage cell-lengths` (cell_lengths.py).

## Clamp width

The clamp was chosen from a sweep of one cell's current against VSSA, scaled to 256 cells, with the 40 um footer off beside the clamp. The settled VSSA is where the two currents cross (mV):

| Clamp W (um) | ff | tt | ss | sf | fs |
|---:|---:|---:|---:|---:|---:|
| 0.15 | 413 | 397 | 511 | 571 | 286 |
| 0.3 | 426 | 391 | 488 | 548 | 288 |
| 0.5 | 404 | 369 | 457 | 510 | 280 |
| 0.7 | 386 | 353 | 437 | 485 | 272 |
| 1 | 365 | 334 | 415 | 458 | 261 |
| 1.5 | 339 | 311 | 391 | 428 | 246 |

A 0.3 um device carries less than a 0.15 um one at this bias (a narrow-width effect), so 0.3 um is both the middle of the ff window and the lowest clamp voltage at ss and sf of the two narrow choices. Command: `make -C sim/leakage clamp-width` (clamp_width.py).

## Settled sleep point

The whole array (256 cells, checkerboard, WL at 0, BL and BLB held at VDD by precharge PMOS with the gate at 0), with the power switch's header and footer off and VDDP held at 0 as the worst case for the header, solved at its DC operating point. Currents are in nA. The sense-amplifier line is an estimate: 32 lv NMOS input devices of 1 um2 (2 x 0.5 um), gate at VDD over grounded source and drain. The footer share is the footer's part of the current that leaves VSSA.

| Corner | VSSA (mV) | Cells | Bitline paths | Header | Footer | Clamp | Footer share | Sense inputs (estimate) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| ff, 1.32 V, 70 C | 414 | 33.14 | 3.60 | 5.87 | 22.67 | 10.06 | 69% | 141 |
| tt, 1.2 V, 27 C | 377 | 0.83 | 0.60 | 0.13 | 0.56 | 0.22 | 72% | 16.3 |
| ss, 1.08 V, 0 C | 485 | 0.03 | 0.10 | 0.00 | 0.01 | 0.02 | 25% | 1.8 |
| sf, 1.08 V, 0 C | 546 | 0.27 | 0.56 | 0.08 | 0.03 | 0.22 | 13% | 3.7 |
| fs, 1.08 V, 70 C | 269 | 8.81 | 0.42 | 0.44 | 8.01 | 0.71 | 92% | 22.8 |

VSSA settles at 414 mV at ff. As expected, the NMOS clamp follows the pull-down thresholds while the array current follows the pull-ups, so VSSA sits highest at sf (546 mV) and lowest at fs (269 mV), where the footer's off current alone nearly carries the array. The cell current at ff is 0.13 nA a cell. The bitline paths (3.6 nA at ff) are mostly gate current: 2.8 nA through the gates of the 32 precharge PMOS (1 x 0.13 um, held on) and 1.2 nA from the access devices into the grounded wordlines, part of which comes from the storage nodes. The access devices' channel current is negligible, because their gate sits VSSA below the low storage node. VDDP is not solved here because the periphery is not in this deck; the header figure is its worst case with VDDP at 0. This bench and hold_sleep carry no bitline wire load, since nothing on the bitlines moves in sleep, and hold_sleep puts an estimated 100 fF of wire on VSSA, which sets how long VSSA takes to settle. Command: `make -C sim/leakage settle` (settle_sleep.py).

### Retention current at ff against the budget

| Path at the settled VSSA | Budget (nA) | Measured (nA) |
|---|---:|---:|
| 256 bitcells | 80 | 33.1 |
| header, off, VDDP at 0 | 10 | 5.9 |
| sense-amplifier input gates and other bitline paths | 5 | 3.6 + up to 141 |
| total of the measured paths, sense inputs left out | 95 | 42.6 |

Without the sense amplifier, the measured paths leave 77 nA below the 120 nA limit. An lv NMOS input pair on the bitlines can take all of it and more (see the failure note Sense-amplifier inputs: gate tunnelling in sleep).

## Footer

| Corner | Cell read current (uA) | lv 0.13 um: off at 0.42 V (pA/um), Ron (ohm um), width for 20 mV (um) | two lv 0.13 um stacked: off, Ron, width of each | hv 0.45 um: off, Ron, width |
|---|---:|---|---|---|
| ff | 75.3 | 505, 679, 41 | 176, 1357, 82 | 3.31, 4075, 246 |
| tt | 50.9 | 12.3, 711, 29 | 4.18, 1421, 58 | 0.029, 4687, 191 |
| ss | 27.3 | 0.096, 900, 20 | 0.036, 1796, 39 | 0.00086, 6553, 143 |
| sf | 31.7 | 0.55, 859, 22 | 0.19, 1716, 43 | 0.0015, 5849, 148 |
| fs | 40.3 | 220, 882, 28 | 77, 1763, 57 | 1.41, 6330, 204 |

The width for 20 mV is the width that keeps 16 read currents at once to a 20 mV drop across the footer. Command: `make -C sim/leakage switch` (switch_devices.py).

The lv footer cannot meet both of its rules. At ff, a read of one whole row needs 41 um for 20 mV, while the off current at VSSA must stay below 20% of the array current (6.6 nA), which allows 13 um. The 40 um footer keeps the read rule and leaks 22.7 nA at the settled point, 69% of the current leaving VSSA. The clamp is sized with that leakage in place, so VSSA still lands at 414 mV at ff. See the failure note Footer: the lv device cannot meet both sizing rules.

VSSA peak during a read of row 0 (all 16 columns, wordline pulse of 1.5 ns, 40 fF on each bitline, footer on):

| Corner | Footer | VSSA peak (mV) |
|---|---|---:|
| ff | dubhe_power_switch (40 um) | 19.1 |
| tt | dubhe_power_switch (40 um) | 13.6 |
| ss | dubhe_power_switch (40 um) | 9.3 |
| ff | bare 13 um | 53.9 |

Command: `make -C sim/leakage read-bump` (read_bump.py).

## Header

The header is 9 um at 0.18 um. At 0.13 um its off current would be 23 nA at ff, over the 10 nA line of the budget. At 0.18 um it is 6.6 nA with the full supply across it (5.9 nA measured at the settled point with VDDP at 0).

| Corner | On resistance, 9 um (ohm) | Off current, 9 um, Vds = VDD (nA) |
|---|---:|---:|
| ff | 251 | 6.57 |
| tt | 307 | 0.155 |
| ss | 385 | 0.0042 |
| sf | 314 | 0.099 |
| fs | 396 | 0.47 |

A periphery peak of 2 mA through 385 ohm would drop 0.77 V at ss, so the periphery's peaks must come from VDDP's own capacitance and decoupling, with the header replacing the average charge. The same table gives off current and on resistance for lengths 0.13 to 0.3 um. Command: `make -C sim/leakage switch`.

## Hold margin in sleep

The hold_sleep bench (benches/hold_sleep.sp, with the array typed out by benches/hold_sleep_array.py) enters sleep through kit buffers (header off at 10 ns, footer off at 20 ns), holds for 30 ms, and compares VSSA at the end of the hold with its DC operating point in the sleep state. If the two differ by 5 mV or more the bench prints `settled = 0` and an error line, which voids the run. Otherwise it holds VSSA at the settled value and traces the butterfly of cell r0 c0 by forcing one storage node relative to the other along 45-degree lines (Seevinck's rotated coordinates), and prints the smaller lobe as hnm_mv.

Without mismatch (the deck run by hand with the kit's models at the corner):

| Corner | VSSA (mV) | hnm_mv |
|---|---:|---:|
| ss, 1.08 V, 0 C | 485 | 251.6 |
| ff, 1.32 V, 70 C | 414 | 357.6 |
| tt, 1.2 V, 27 C | 377 | 358.8 |
| sf, 1.08 V, 0 C | 546 | 188.8 |
| fs, 1.08 V, 70 C | 269 | 332.0 |

With two mismatch samples through signoff (`signoff sim signoff/dubhe.toml hold_sleep --corner ss --samples 2 -j 2`, the same with `--corner ff`, and `make -C sim/leakage hold-corners` for sf, fs and tt):

| Corner | VSSA of the samples (mV) | hnm_mv of the samples | Mean minus 3 sigma of 2 samples (mV) |
|---|---|---|---:|
| ss | 454, 492 | 251.0, 259.0 | 238 |
| ff | 394, 429 | 343.4, 367.7 | 304 |
| sf | 507, 556 | 189.2, 199.3 | 173 |
| fs | 273, 285 | 315.6, 337.8 | |
| tt | 360, 389 | 349.6, 364.6 | |

The row itself, 30 samples (`signoff sim signoff/dubhe.toml hold_sleep --corner ss -j 2` and the same at ff, 14 and 13 minutes on two cores):

| Corner | VSSA range (mV) | VSSA sigma (mV) | hnm_mv range | hnm_mv sigma (mV) | Mean minus 3 sigma (mV) | Largest settle error (mV) |
|---|---|---:|---|---:|---:|---:|
| ss | 450 to 533 | 21.9 | 214.1 to 259.7 | 11.3 | 209.9 | 0.48 |
| ff | 392 to 468 | 18.7 | 331.3 to 367.8 | 9.0 | 322.3 | 0.37 |

Every sample settled. The clamp's own mismatch carries VSSA above the 0.45 V window at ff in some samples (468 mV at most), which the hold margin absorbs easily.

A run takes about 55 to 65 s at ss and at ff on one thread, most of it in the two DC sweeps and the device evaluation of the transient. VSSA moves by 25 to 35 mV (one sigma) between samples because the two clamp devices are small (3.9 mV um over the square root of 0.039 um2 is 20 mV of threshold sigma each). The lowest margin is at sf, where VSSA sits highest, and it is still more than three times the 50 mV limit.

Run by hand at ss with `.param t_hold=5m` appended, the deck ends 24.9 mV short of the settled VSSA and is voided; with 10 ms it ends 0.9 mV short, so the 30 ms hold leaves room for the slower mismatch samples. Since the transient's largest step is a fixed fraction of the hold, a longer hold costs little run time. tests/cases/hold_sleep_short_hold.sp cuts the hold to 20 us, and tests/test_hold_sleep_case.py checks at tt that such a run is voided and prints no margin. The measurement itself (benches/hold_sleep_measure.inc) is also run on two behavioural inverters of known tanh transfer curves (tests/cases/hold_sleep_known_butterfly.sp), with the thresholds in both orders, and agrees with a direct largest-square search to 0.2 mV.
