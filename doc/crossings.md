# Corner crossings

sim/crossings/run.py generated this note from the 70 `signoff sim` runs in build/crossings/, one folder each, run from 2026-12-25 23:02 to 2026-12-26 00:15 UTC on commit a3568b2, with uncommitted changes in README.md, doc/crossings.md, doc/datasheet.md, doc/planted_faults.md, signoff/dubhe.toml, signoff/pending, sim/crossings/run.py, sim/plots/run_times.py. Files that the runs read changed after the runs began: signoff/dubhe.toml (its [[fault]] entries alone differ from a3568b2). The runs were made in 2 sessions of the script; a session with --resume keeps the runs in build/crossings/ that ended and makes the others. The runs took 3.2 hours of single-threaded time, at most three side by side.

The sign-off pairs each process corner with one supply and temperature. The crossings run each block's shortest bench once with the process corner at the other ends of the supply and temperature ranges, so that a block that only works where its corner is usually simulated shows up before the corners count as closed. The macro has no kit resistor or MIM capacitor in its signal path and Magic's capacitances are fixed numbers, so the passives crossed against the transistors are the estimated output wire loads: the deck parameter load_scale scales them by 1.3 at ff and 0.7 at ss, and is 1 elsewhere. Only the whole-macro benches access, wake, retention and startup have load_scale; the others run without it.

| Crossing | Process | Supply (V) | Temperature (C) | Load scale |
|---|---|---:|---:|---:|
| ss_1v08_70c | ss | 1.08 | 70 | 0.7 |
| ss_1v32_0c | ss | 1.32 | 0 | 0.7 |
| sf_1v08_70c | sf | 1.08 | 70 | 1 |
| sf_1v32_0c | sf | 1.32 | 0 | 1 |
| ff_1v08_70c | ff | 1.08 | 70 | 1.3 |
| ff_1v32_0c | ff | 1.32 | 0 | 1.3 |
| fs_1v32_70c | fs | 1.32 | 70 | 1 |
| fs_1v08_0c | fs | 1.08 | 0 | 1 |
| tt_1v08_70c | tt | 1.08 | 70 | 1 |
| tt_1v32_0c | tt | 1.32 | 0 | 1 |

Each row's figure is compared with its limit in signoff/dubhe.toml or signoff/dubhe.limits.toml; a run that crashed, timed out or printed no figure is failed. sense_offset runs 5 mismatch samples, so its sigma is a 5-sample estimate against a row of 30. `signoff sim` takes `--samples` 0 or 2 or more, so read_margin and hold_sleep run 2 mismatch samples, and each sample is held to the row's limit; hold_sleep's settle flag comes from its nominal run. The last column gives the status of the row line that `signoff sim` printed, which for hold_margin_sleep is the mean minus 3 sigma of the 2 samples.

## access

Block: decoder, timing, column. Extracted netlist of dubhe_column; the other cells run on their schematics.

| Crossing | Supply (V) | Temperature (C) | Load scale | Figure | Value | Limit | Result | signoff row line |
|---|---:|---:|---:|---|---:|---|---|---|
| ss_1v08_70c | 1.08 | 70 | 0.7 | vssa_read_mv | none | at most 25 mV | failed: the run failed, see the list below | not measured |
| ss_1v08_70c | 1.08 | 70 | 0.7 | vddp_droop_pct | none | at most 10 % | failed: the run failed, see the list below | not measured |
| ss_1v08_70c | 1.08 | 70 | 0.7 | t_access_ns | none | at most 4 ns | failed: the run failed, see the list below | not measured |
| ss_1v08_70c | 1.08 | 70 | 0.7 | split_mv | none | at least 60 mV | failed: the run failed, see the list below | not measured |
| ss_1v32_0c | 1.32 | 0 | 0.7 | vssa_read_mv | 10.97 mV | at most 25 mV | met | met on the schematic |
| ss_1v32_0c | 1.32 | 0 | 0.7 | vddp_droop_pct | 7.754 % | at most 10 % | met | met on the schematic |
| ss_1v32_0c | 1.32 | 0 | 0.7 | t_access_ns | 1.286 ns | at most 4 ns | met | met on the schematic |
| ss_1v32_0c | 1.32 | 0 | 0.7 | split_mv | 1275 mV | at least 60 mV | met | met on the schematic |
| sf_1v08_70c | 1.08 | 70 | 1 | vssa_read_mv | none | at most 25 mV | failed: the run failed, see the list below | not measured |
| sf_1v08_70c | 1.08 | 70 | 1 | vddp_droop_pct | none | at most 10 % | failed: the run failed, see the list below | not measured |
| sf_1v08_70c | 1.08 | 70 | 1 | t_access_ns | none | at most 4 ns | failed: the run failed, see the list below | not measured |
| sf_1v08_70c | 1.08 | 70 | 1 | split_mv | none | at least 60 mV | failed: the run failed, see the list below | not measured |
| sf_1v32_0c | 1.32 | 0 | 1 | vssa_read_mv | 12.04 mV | at most 25 mV | met | met on the schematic |
| sf_1v32_0c | 1.32 | 0 | 1 | vddp_droop_pct | 7.963 % | at most 10 % | met | met on the schematic |
| sf_1v32_0c | 1.32 | 0 | 1 | t_access_ns | 1.125 ns | at most 4 ns | met | met on the schematic |
| sf_1v32_0c | 1.32 | 0 | 1 | split_mv | 1263 mV | at least 60 mV | met | met on the schematic |
| ff_1v08_70c | 1.08 | 70 | 1.3 | vssa_read_mv | 12.64 mV | at most 25 mV | met | met on the schematic |
| ff_1v08_70c | 1.08 | 70 | 1.3 | vddp_droop_pct | 8.041 % | at most 10 % | met | met on the schematic |
| ff_1v08_70c | 1.08 | 70 | 1.3 | t_access_ns | 1.447 ns | at most 4 ns | met | met on the schematic |
| ff_1v08_70c | 1.08 | 70 | 1.3 | split_mv | 1045 mV | at least 60 mV | met | met on the schematic |
| ff_1v32_0c | 1.32 | 0 | 1.3 | vssa_read_mv | 15.61 mV | at most 25 mV | met | met on the schematic |
| ff_1v32_0c | 1.32 | 0 | 1.3 | vddp_droop_pct | 8.158 % | at most 10 % | met | met on the schematic |
| ff_1v32_0c | 1.32 | 0 | 1.3 | t_access_ns | 0.9575 ns | at most 4 ns | met | met on the schematic |
| ff_1v32_0c | 1.32 | 0 | 1.3 | split_mv | 1269 mV | at least 60 mV | met | met on the schematic |
| fs_1v32_70c | 1.32 | 70 | 1 | vssa_read_mv | 14.76 mV | at most 25 mV | met | met on the schematic |
| fs_1v32_70c | 1.32 | 70 | 1 | vddp_droop_pct | 8.263 % | at most 10 % | met | met on the schematic |
| fs_1v32_70c | 1.32 | 70 | 1 | t_access_ns | 1.212 ns | at most 4 ns | met | met on the schematic |
| fs_1v32_70c | 1.32 | 70 | 1 | split_mv | 1275 mV | at least 60 mV | met | met on the schematic |
| fs_1v08_0c | 1.08 | 0 | 1 | vssa_read_mv | 10.68 mV | at most 25 mV | met | met on the schematic |
| fs_1v08_0c | 1.08 | 0 | 1 | vddp_droop_pct | 7.525 % | at most 10 % | met | met on the schematic |
| fs_1v08_0c | 1.08 | 0 | 1 | t_access_ns | 1.7 ns | at most 4 ns | met | met on the schematic |
| fs_1v08_0c | 1.08 | 0 | 1 | split_mv | 1060 mV | at least 60 mV | met | met on the schematic |
| tt_1v08_70c | 1.08 | 70 | 1 | vssa_read_mv | 10.6 mV | at most 25 mV | met | met on the schematic |
| tt_1v08_70c | 1.08 | 70 | 1 | vddp_droop_pct | 7.777 % | at most 10 % | met | met on the schematic |
| tt_1v08_70c | 1.08 | 70 | 1 | t_access_ns | 1.76 ns | at most 4 ns | met | met on the schematic |
| tt_1v08_70c | 1.08 | 70 | 1 | split_mv | 1052 mV | at least 60 mV | met | met on the schematic |
| tt_1v32_0c | 1.32 | 0 | 1 | vssa_read_mv | 13.07 mV | at most 25 mV | met | met on the schematic |
| tt_1v32_0c | 1.32 | 0 | 1 | vddp_droop_pct | 7.97 % | at most 10 % | met | met on the schematic |
| tt_1v32_0c | 1.32 | 0 | 1 | t_access_ns | 1.109 ns | at most 4 ns | met | met on the schematic |
| tt_1v32_0c | 1.32 | 0 | 1 | split_mv | 1280 mV | at least 60 mV | met | met on the schematic |

Commands, each from the project's root, with run time and exit status:

- `signoff sim signoff/dubhe.toml access --corner ss --at vdd=1.08 --at temp=70 --at load_scale=0.7 --out build/crossings/access_ss_1v08_70c -j 1` (93 s, exit 1)
- `signoff sim signoff/dubhe.toml access --corner ss --at vdd=1.32 --at temp=0 --at load_scale=0.7 --out build/crossings/access_ss_1v32_0c -j 1` (207 s, exit 0)
- `signoff sim signoff/dubhe.toml access --corner sf --at vdd=1.08 --at temp=70 --at load_scale=1 --out build/crossings/access_sf_1v08_70c -j 1` (196 s, exit 1)
- `signoff sim signoff/dubhe.toml access --corner sf --at vdd=1.32 --at temp=0 --at load_scale=1 --out build/crossings/access_sf_1v32_0c -j 1` (205 s, exit 0)
- `signoff sim signoff/dubhe.toml access --corner ff --at vdd=1.08 --at temp=70 --at load_scale=1.3 --out build/crossings/access_ff_1v08_70c -j 1` (203 s, exit 0)
- `signoff sim signoff/dubhe.toml access --corner ff --at vdd=1.32 --at temp=0 --at load_scale=1.3 --out build/crossings/access_ff_1v32_0c -j 1` (204 s, exit 0)
- `signoff sim signoff/dubhe.toml access --corner fs --at vdd=1.32 --at temp=70 --at load_scale=1 --out build/crossings/access_fs_1v32_70c -j 1` (211 s, exit 0)
- `signoff sim signoff/dubhe.toml access --corner fs --at vdd=1.08 --at temp=0 --at load_scale=1 --out build/crossings/access_fs_1v08_0c -j 1` (198 s, exit 0)
- `signoff sim signoff/dubhe.toml access --corner tt --at vdd=1.08 --at temp=70 --at load_scale=1 --out build/crossings/access_tt_1v08_70c -j 1` (206 s, exit 0)
- `signoff sim signoff/dubhe.toml access --corner tt --at vdd=1.32 --at temp=0 --at load_scale=1 --out build/crossings/access_tt_1v32_0c -j 1` (210 s, exit 0)

## sense_offset

Block: sense amplifier. Extracted netlist of dubhe_column; the other cells run on their schematics.

| Crossing | Supply (V) | Temperature (C) | Load scale | Figure | Value | Limit | Result | signoff row line |
|---|---:|---:|---:|---|---:|---|---|---|
| ss_1v08_70c | 1.08 | 70 | none | offset_mv, sigma of 5 samples (5-sample estimate) | 3.529 mV | at most 12 mV | met | met on the schematic |
| ss_1v32_0c | 1.32 | 0 | none | offset_mv, sigma of 5 samples (5-sample estimate) | 3.392 mV | at most 12 mV | met | met on the schematic |
| sf_1v08_70c | 1.08 | 70 | none | offset_mv, sigma of 5 samples (5-sample estimate) | 3.256 mV | at most 12 mV | met | met on the schematic |
| sf_1v32_0c | 1.32 | 0 | none | offset_mv, sigma of 5 samples (5-sample estimate) | 3.167 mV | at most 12 mV | met | met on the schematic |
| ff_1v08_70c | 1.08 | 70 | none | offset_mv, sigma of 5 samples (5-sample estimate) | 3.16 mV | at most 12 mV | met | met on the schematic |
| ff_1v32_0c | 1.32 | 0 | none | offset_mv, sigma of 5 samples (5-sample estimate) | 3.145 mV | at most 12 mV | met | met on the schematic |
| fs_1v32_70c | 1.32 | 70 | none | offset_mv, sigma of 5 samples (5-sample estimate) | 3.268 mV | at most 12 mV | met | met on the schematic |
| fs_1v08_0c | 1.08 | 0 | none | offset_mv, sigma of 5 samples (5-sample estimate) | 3.632 mV | at most 12 mV | met | met on the schematic |
| tt_1v08_70c | 1.08 | 70 | none | offset_mv, sigma of 5 samples (5-sample estimate) | 3.371 mV | at most 12 mV | met | met on the schematic |
| tt_1v32_0c | 1.32 | 0 | none | offset_mv, sigma of 5 samples (5-sample estimate) | 3.309 mV | at most 12 mV | met | met on the schematic |

Commands, each from the project's root, with run time and exit status:

- `signoff sim signoff/dubhe.toml sense_offset --corner ss --at vdd=1.08 --at temp=70 --samples 5 --out build/crossings/sense_offset_ss_1v08_70c -j 1` (128 s, exit 0)
- `signoff sim signoff/dubhe.toml sense_offset --corner ss --at vdd=1.32 --at temp=0 --samples 5 --out build/crossings/sense_offset_ss_1v32_0c -j 1` (127 s, exit 0)
- `signoff sim signoff/dubhe.toml sense_offset --corner sf --at vdd=1.08 --at temp=70 --samples 5 --out build/crossings/sense_offset_sf_1v08_70c -j 1` (125 s, exit 0)
- `signoff sim signoff/dubhe.toml sense_offset --corner sf --at vdd=1.32 --at temp=0 --samples 5 --out build/crossings/sense_offset_sf_1v32_0c -j 1` (120 s, exit 0)
- `signoff sim signoff/dubhe.toml sense_offset --corner ff --at vdd=1.08 --at temp=70 --samples 5 --out build/crossings/sense_offset_ff_1v08_70c -j 1` (118 s, exit 0)
- `signoff sim signoff/dubhe.toml sense_offset --corner ff --at vdd=1.32 --at temp=0 --samples 5 --out build/crossings/sense_offset_ff_1v32_0c -j 1` (117 s, exit 0)
- `signoff sim signoff/dubhe.toml sense_offset --corner fs --at vdd=1.32 --at temp=70 --samples 5 --out build/crossings/sense_offset_fs_1v32_70c -j 1` (123 s, exit 0)
- `signoff sim signoff/dubhe.toml sense_offset --corner fs --at vdd=1.08 --at temp=0 --samples 5 --out build/crossings/sense_offset_fs_1v08_0c -j 1` (126 s, exit 0)
- `signoff sim signoff/dubhe.toml sense_offset --corner tt --at vdd=1.08 --at temp=70 --samples 5 --out build/crossings/sense_offset_tt_1v08_70c -j 1` (125 s, exit 0)
- `signoff sim signoff/dubhe.toml sense_offset --corner tt --at vdd=1.32 --at temp=0 --samples 5 --out build/crossings/sense_offset_tt_1v32_0c -j 1` (124 s, exit 0)

## read_margin

Block: bitcell. Every cell runs on its schematic.

| Crossing | Supply (V) | Temperature (C) | Load scale | Figure | Value | Limit | Result | signoff row line |
|---|---:|---:|---:|---|---:|---|---|---|
| ss_1v08_70c | 1.08 | 70 | none | rm_m4s_mv, worst of 2 samples | 318.5 mV | at least 40 mV | met | met on the schematic |
| ss_1v32_0c | 1.32 | 0 | none | rm_m4s_mv, worst of 2 samples | 411.4 mV | at least 40 mV | met | met on the schematic |
| sf_1v08_70c | 1.08 | 70 | none | rm_m4s_mv, worst of 2 samples | 318.7 mV | at least 40 mV | met | met on the schematic |
| sf_1v32_0c | 1.32 | 0 | none | rm_m4s_mv, worst of 2 samples | 410.2 mV | at least 40 mV | met | met on the schematic |
| ff_1v08_70c | 1.08 | 70 | none | rm_m4s_mv, worst of 2 samples | 276.8 mV | at least 40 mV | met | met on the schematic |
| ff_1v32_0c | 1.32 | 0 | none | rm_m4s_mv, worst of 2 samples | 365.4 mV | at least 40 mV | met | met on the schematic |
| fs_1v32_70c | 1.32 | 70 | none | rm_m4s_mv, worst of 2 samples | 357.7 mV | at least 40 mV | met | met on the schematic |
| fs_1v08_0c | 1.08 | 0 | none | rm_m4s_mv, worst of 2 samples | 291.2 mV | at least 40 mV | met | met on the schematic |
| tt_1v08_70c | 1.08 | 70 | none | rm_m4s_mv, worst of 2 samples | 294.7 mV | at least 40 mV | met | met on the schematic |
| tt_1v32_0c | 1.32 | 0 | none | rm_m4s_mv, worst of 2 samples | 388.3 mV | at least 40 mV | met | met on the schematic |

Commands, each from the project's root, with run time and exit status:

- `signoff sim signoff/dubhe.toml read_margin --corner ss --at vdd=1.08 --at temp=70 --samples 2 --out build/crossings/read_margin_ss_1v08_70c -j 1` (24 s, exit 0)
- `signoff sim signoff/dubhe.toml read_margin --corner ss --at vdd=1.32 --at temp=0 --samples 2 --out build/crossings/read_margin_ss_1v32_0c -j 1` (21 s, exit 0)
- `signoff sim signoff/dubhe.toml read_margin --corner sf --at vdd=1.08 --at temp=70 --samples 2 --out build/crossings/read_margin_sf_1v08_70c -j 1` (20 s, exit 0)
- `signoff sim signoff/dubhe.toml read_margin --corner sf --at vdd=1.32 --at temp=0 --samples 2 --out build/crossings/read_margin_sf_1v32_0c -j 1` (20 s, exit 0)
- `signoff sim signoff/dubhe.toml read_margin --corner ff --at vdd=1.08 --at temp=70 --samples 2 --out build/crossings/read_margin_ff_1v08_70c -j 1` (19 s, exit 0)
- `signoff sim signoff/dubhe.toml read_margin --corner ff --at vdd=1.32 --at temp=0 --samples 2 --out build/crossings/read_margin_ff_1v32_0c -j 1` (20 s, exit 0)
- `signoff sim signoff/dubhe.toml read_margin --corner fs --at vdd=1.32 --at temp=70 --samples 2 --out build/crossings/read_margin_fs_1v32_70c -j 1` (21 s, exit 0)
- `signoff sim signoff/dubhe.toml read_margin --corner fs --at vdd=1.08 --at temp=0 --samples 2 --out build/crossings/read_margin_fs_1v08_0c -j 1` (22 s, exit 0)
- `signoff sim signoff/dubhe.toml read_margin --corner tt --at vdd=1.08 --at temp=70 --samples 2 --out build/crossings/read_margin_tt_1v08_70c -j 1` (21 s, exit 0)
- `signoff sim signoff/dubhe.toml read_margin --corner tt --at vdd=1.32 --at temp=0 --samples 2 --out build/crossings/read_margin_tt_1v32_0c -j 1` (20 s, exit 0)

## hold_sleep

Block: bitcell and power switch, settled. Every cell runs on its schematic.

| Crossing | Supply (V) | Temperature (C) | Load scale | Figure | Value | Limit | Result | signoff row line |
|---|---:|---:|---:|---|---:|---|---|---|
| ss_1v08_70c | 1.08 | 70 | none | settled | 1 flag | at least 1 flag | met | met on the schematic |
| ss_1v08_70c | 1.08 | 70 | none | hnm_mv, worst of 2 samples | 301.8 mV | at least 50 mV | met | met on the schematic |
| ss_1v32_0c | 1.32 | 0 | none | settled | 1 flag | at least 1 flag | met | met on the schematic |
| ss_1v32_0c | 1.32 | 0 | none | hnm_mv, worst of 2 samples | 330.2 mV | at least 50 mV | met | met on the schematic |
| sf_1v08_70c | 1.08 | 70 | none | settled | 1 flag | at least 1 flag | met | met on the schematic |
| sf_1v08_70c | 1.08 | 70 | none | hnm_mv, worst of 2 samples | 170.9 mV | at least 50 mV | met | met on the schematic |
| sf_1v32_0c | 1.32 | 0 | none | settled | 1 flag | at least 1 flag | met | met on the schematic |
| sf_1v32_0c | 1.32 | 0 | none | hnm_mv, worst of 2 samples | 290.5 mV | at least 50 mV | met | met on the schematic |
| ff_1v08_70c | 1.08 | 70 | none | settled | 1 flag | at least 1 flag | met | met on the schematic |
| ff_1v08_70c | 1.08 | 70 | none | hnm_mv, worst of 2 samples | 270.3 mV | at least 50 mV | met | met on the schematic |
| ff_1v32_0c | 1.32 | 0 | none | settled | 1 flag | at least 1 flag | met | met on the schematic |
| ff_1v32_0c | 1.32 | 0 | none | hnm_mv, worst of 2 samples | 364.2 mV | at least 50 mV | met | met on the schematic |
| fs_1v32_70c | 1.32 | 70 | none | settled | 1 flag | at least 1 flag | met | met on the schematic |
| fs_1v32_70c | 1.32 | 70 | none | hnm_mv, worst of 2 samples | 377.8 mV | at least 50 mV | met | met on the schematic |
| fs_1v08_0c | 1.08 | 0 | none | settled | 1 flag | at least 1 flag | met | met on the schematic |
| fs_1v08_0c | 1.08 | 0 | none | hnm_mv, worst of 2 samples | 320.1 mV | at least 50 mV | met | met on the schematic |
| tt_1v08_70c | 1.08 | 70 | none | settled | 1 flag | at least 1 flag | met | met on the schematic |
| tt_1v08_70c | 1.08 | 70 | none | hnm_mv, worst of 2 samples | 312.3 mV | at least 50 mV | met | met on the schematic |
| tt_1v32_0c | 1.32 | 0 | none | settled | 1 flag | at least 1 flag | met | met on the schematic |
| tt_1v32_0c | 1.32 | 0 | none | hnm_mv, worst of 2 samples | 369 mV | at least 50 mV | met | met on the schematic |

Commands, each from the project's root, with run time and exit status:

- `signoff sim signoff/dubhe.toml hold_sleep --corner ss --at vdd=1.08 --at temp=70 --samples 2 --out build/crossings/hold_sleep_ss_1v08_70c -j 1` (82 s, exit 0)
- `signoff sim signoff/dubhe.toml hold_sleep --corner ss --at vdd=1.32 --at temp=0 --samples 2 --out build/crossings/hold_sleep_ss_1v32_0c -j 1` (88 s, exit 0)
- `signoff sim signoff/dubhe.toml hold_sleep --corner sf --at vdd=1.08 --at temp=70 --samples 2 --out build/crossings/hold_sleep_sf_1v08_70c -j 1` (82 s, exit 0)
- `signoff sim signoff/dubhe.toml hold_sleep --corner sf --at vdd=1.32 --at temp=0 --samples 2 --out build/crossings/hold_sleep_sf_1v32_0c -j 1` (86 s, exit 0)
- `signoff sim signoff/dubhe.toml hold_sleep --corner ff --at vdd=1.08 --at temp=70 --samples 2 --out build/crossings/hold_sleep_ff_1v08_70c -j 1` (81 s, exit 0)
- `signoff sim signoff/dubhe.toml hold_sleep --corner ff --at vdd=1.32 --at temp=0 --samples 2 --out build/crossings/hold_sleep_ff_1v32_0c -j 1` (81 s, exit 0)
- `signoff sim signoff/dubhe.toml hold_sleep --corner fs --at vdd=1.32 --at temp=70 --samples 2 --out build/crossings/hold_sleep_fs_1v32_70c -j 1` (80 s, exit 0)
- `signoff sim signoff/dubhe.toml hold_sleep --corner fs --at vdd=1.08 --at temp=0 --samples 2 --out build/crossings/hold_sleep_fs_1v08_0c -j 1` (88 s, exit 0)
- `signoff sim signoff/dubhe.toml hold_sleep --corner tt --at vdd=1.08 --at temp=70 --samples 2 --out build/crossings/hold_sleep_tt_1v08_70c -j 1` (82 s, exit 0)
- `signoff sim signoff/dubhe.toml hold_sleep --corner tt --at vdd=1.32 --at temp=0 --samples 2 --out build/crossings/hold_sleep_tt_1v32_0c -j 1` (86 s, exit 0)

## retention

Block: power switch and sequencer. Extracted netlist of dubhe_column; the other cells run on their schematics.

| Crossing | Supply (V) | Temperature (C) | Load scale | Figure | Value | Limit | Result | signoff row line |
|---|---:|---:|---:|---|---:|---|---|---|
| ss_1v08_70c | 1.08 | 70 | 0.7 | settled_hold | 1 flag | at least 1 flag | met | met on the schematic |
| ss_1v08_70c | 1.08 | 70 | 0.7 | i_retention_na | 1.194 nA | at most 120 nA | met | met on the schematic |
| ss_1v08_70c | 1.08 | 70 | 0.7 | i_retention_na | 1.194 nA | at most 80 nA | met (stretch) | met on the schematic |
| ss_1v08_70c | 1.08 | 70 | 0.7 | i_sequencer_na | 2.154 nA | none (reported) | reported | measured on the schematic |
| ss_1v32_0c | 1.32 | 0 | 0.7 | settled_hold | 1 flag | at least 1 flag | met | met on the schematic |
| ss_1v32_0c | 1.32 | 0 | 0.7 | i_retention_na | 0.2311 nA | at most 120 nA | met | met on the schematic |
| ss_1v32_0c | 1.32 | 0 | 0.7 | i_retention_na | 0.2311 nA | at most 80 nA | met (stretch) | met on the schematic |
| ss_1v32_0c | 1.32 | 0 | 0.7 | i_sequencer_na | 1.082 nA | none (reported) | reported | measured on the schematic |
| sf_1v08_70c | 1.08 | 70 | 1 | settled_hold | 1 flag | at least 1 flag | met | met on the schematic |
| sf_1v08_70c | 1.08 | 70 | 1 | i_retention_na | 14.05 nA | at most 120 nA | met | met on the schematic |
| sf_1v08_70c | 1.08 | 70 | 1 | i_retention_na | 14.05 nA | at most 80 nA | met (stretch) | met on the schematic |
| sf_1v08_70c | 1.08 | 70 | 1 | i_sequencer_na | 46.08 nA | none (reported) | reported | measured on the schematic |
| sf_1v32_0c | 1.32 | 0 | 1 | settled_hold | 1 flag | at least 1 flag | met | met on the schematic |
| sf_1v32_0c | 1.32 | 0 | 1 | i_retention_na | 1.354 nA | at most 120 nA | met | met on the schematic |
| sf_1v32_0c | 1.32 | 0 | 1 | i_retention_na | 1.354 nA | at most 80 nA | met (stretch) | met on the schematic |
| sf_1v32_0c | 1.32 | 0 | 1 | i_sequencer_na | 5.867 nA | none (reported) | reported | measured on the schematic |
| ff_1v08_70c | 1.08 | 70 | 1.3 | settled_hold | 1 flag | at least 1 flag | met | met on the schematic |
| ff_1v08_70c | 1.08 | 70 | 1.3 | i_retention_na | 48.08 nA | at most 120 nA | met | met on the schematic |
| ff_1v08_70c | 1.08 | 70 | 1.3 | i_retention_na | 48.08 nA | at most 80 nA | met (stretch) | met on the schematic |
| ff_1v08_70c | 1.08 | 70 | 1.3 | i_sequencer_na | 136.4 nA | none (reported) | reported | measured on the schematic |
| ff_1v32_0c | 1.32 | 0 | 1.3 | settled_hold | 1 flag | at least 1 flag | met | met on the schematic |
| ff_1v32_0c | 1.32 | 0 | 1.3 | i_retention_na | 4.729 nA | at most 120 nA | met | met on the schematic |
| ff_1v32_0c | 1.32 | 0 | 1.3 | i_retention_na | 4.729 nA | at most 80 nA | met (stretch) | met on the schematic |
| ff_1v32_0c | 1.32 | 0 | 1.3 | i_sequencer_na | 22.91 nA | none (reported) | reported | measured on the schematic |
| fs_1v32_70c | 1.32 | 70 | 1 | settled_hold | 1 flag | at least 1 flag | met | met on the schematic |
| fs_1v32_70c | 1.32 | 70 | 1 | i_retention_na | 12.21 nA | at most 120 nA | met | met on the schematic |
| fs_1v32_70c | 1.32 | 70 | 1 | i_retention_na | 12.21 nA | at most 80 nA | met (stretch) | met on the schematic |
| fs_1v32_70c | 1.32 | 70 | 1 | i_sequencer_na | 22.06 nA | none (reported) | reported | measured on the schematic |
| fs_1v08_0c | 1.08 | 0 | 1 | settled_hold | 1 flag | at least 1 flag | met | met on the schematic |
| fs_1v08_0c | 1.08 | 0 | 1 | i_retention_na | 0.6423 nA | at most 120 nA | met | met on the schematic |
| fs_1v08_0c | 1.08 | 0 | 1 | i_retention_na | 0.6423 nA | at most 80 nA | met (stretch) | met on the schematic |
| fs_1v08_0c | 1.08 | 0 | 1 | i_sequencer_na | 2.103 nA | none (reported) | reported | measured on the schematic |
| tt_1v08_70c | 1.08 | 70 | 1 | settled_hold | 1 flag | at least 1 flag | met | met on the schematic |
| tt_1v08_70c | 1.08 | 70 | 1 | i_retention_na | 8.168 nA | at most 120 nA | met | met on the schematic |
| tt_1v08_70c | 1.08 | 70 | 1 | i_retention_na | 8.168 nA | at most 80 nA | met (stretch) | met on the schematic |
| tt_1v08_70c | 1.08 | 70 | 1 | i_sequencer_na | 20.21 nA | none (reported) | reported | measured on the schematic |
| tt_1v32_0c | 1.32 | 0 | 1 | settled_hold | 1 flag | at least 1 flag | met | met on the schematic |
| tt_1v32_0c | 1.32 | 0 | 1 | i_retention_na | 0.9989 nA | at most 120 nA | met | met on the schematic |
| tt_1v32_0c | 1.32 | 0 | 1 | i_retention_na | 0.9989 nA | at most 80 nA | met (stretch) | met on the schematic |
| tt_1v32_0c | 1.32 | 0 | 1 | i_sequencer_na | 4.618 nA | none (reported) | reported | measured on the schematic |

Commands, each from the project's root, with run time and exit status:

- `signoff sim signoff/dubhe.toml retention --corner ss --at vdd=1.08 --at temp=70 --at load_scale=0.7 --out build/crossings/retention_ss_1v08_70c -j 1` (192 s, exit 0)
- `signoff sim signoff/dubhe.toml retention --corner ss --at vdd=1.32 --at temp=0 --at load_scale=0.7 --out build/crossings/retention_ss_1v32_0c -j 1` (194 s, exit 0)
- `signoff sim signoff/dubhe.toml retention --corner sf --at vdd=1.08 --at temp=70 --at load_scale=1 --out build/crossings/retention_sf_1v08_70c -j 1` (188 s, exit 0)
- `signoff sim signoff/dubhe.toml retention --corner sf --at vdd=1.32 --at temp=0 --at load_scale=1 --out build/crossings/retention_sf_1v32_0c -j 1` (196 s, exit 0)
- `signoff sim signoff/dubhe.toml retention --corner ff --at vdd=1.08 --at temp=70 --at load_scale=1.3 --out build/crossings/retention_ff_1v08_70c -j 1` (188 s, exit 0)
- `signoff sim signoff/dubhe.toml retention --corner ff --at vdd=1.32 --at temp=0 --at load_scale=1.3 --out build/crossings/retention_ff_1v32_0c -j 1` (191 s, exit 0)
- `signoff sim signoff/dubhe.toml retention --corner fs --at vdd=1.32 --at temp=70 --at load_scale=1 --out build/crossings/retention_fs_1v32_70c -j 1` (195 s, exit 0)
- `signoff sim signoff/dubhe.toml retention --corner fs --at vdd=1.08 --at temp=0 --at load_scale=1 --out build/crossings/retention_fs_1v08_0c -j 1` (195 s, exit 0)
- `signoff sim signoff/dubhe.toml retention --corner tt --at vdd=1.08 --at temp=70 --at load_scale=1 --out build/crossings/retention_tt_1v08_70c -j 1` (197 s, exit 0)
- `signoff sim signoff/dubhe.toml retention --corner tt --at vdd=1.32 --at temp=0 --at load_scale=1 --out build/crossings/retention_tt_1v32_0c -j 1` (195 s, exit 0)

## wake

Block: power switch and sequencer. Extracted netlist of dubhe_column; the other cells run on their schematics.

| Crossing | Supply (V) | Temperature (C) | Load scale | Figure | Value | Limit | Result | signoff row line |
|---|---:|---:|---:|---|---:|---|---|---|
| ss_1v08_70c | 1.08 | 70 | 0.7 | settled_hold | 1 flag | at least 1 flag | met | met on the schematic |
| ss_1v08_70c | 1.08 | 70 | 0.7 | wake_bits_correct | 64 bits | at least 64 bits | met | met on the schematic |
| ss_1v08_70c | 1.08 | 70 | 0.7 | t_wake_ns | 83.28 ns | at most 100 ns | met | met on the schematic |
| ss_1v32_0c | 1.32 | 0 | 0.7 | settled_hold | 1 flag | at least 1 flag | met | met on the schematic |
| ss_1v32_0c | 1.32 | 0 | 0.7 | wake_bits_correct | 64 bits | at least 64 bits | met | met on the schematic |
| ss_1v32_0c | 1.32 | 0 | 0.7 | t_wake_ns | 81.91 ns | at most 100 ns | met | met on the schematic |
| sf_1v08_70c | 1.08 | 70 | 1 | settled_hold | none | at least 1 flag | failed: the run failed, see the list below | not measured |
| sf_1v08_70c | 1.08 | 70 | 1 | wake_bits_correct | none | at least 64 bits | failed: the run failed, see the list below | not measured |
| sf_1v08_70c | 1.08 | 70 | 1 | t_wake_ns | none | at most 100 ns | failed: the run failed, see the list below | not measured |
| sf_1v32_0c | 1.32 | 0 | 1 | settled_hold | 1 flag | at least 1 flag | met | met on the schematic |
| sf_1v32_0c | 1.32 | 0 | 1 | wake_bits_correct | 64 bits | at least 64 bits | met | met on the schematic |
| sf_1v32_0c | 1.32 | 0 | 1 | t_wake_ns | 81.63 ns | at most 100 ns | met | met on the schematic |
| ff_1v08_70c | 1.08 | 70 | 1.3 | settled_hold | 1 flag | at least 1 flag | met | met on the schematic |
| ff_1v08_70c | 1.08 | 70 | 1.3 | wake_bits_correct | 64 bits | at least 64 bits | met | met on the schematic |
| ff_1v08_70c | 1.08 | 70 | 1.3 | t_wake_ns | 82.11 ns | at most 100 ns | met | met on the schematic |
| ff_1v32_0c | 1.32 | 0 | 1.3 | settled_hold | 1 flag | at least 1 flag | met | met on the schematic |
| ff_1v32_0c | 1.32 | 0 | 1.3 | wake_bits_correct | 64 bits | at least 64 bits | met | met on the schematic |
| ff_1v32_0c | 1.32 | 0 | 1.3 | t_wake_ns | 81.37 ns | at most 100 ns | met | met on the schematic |
| fs_1v32_70c | 1.32 | 70 | 1 | settled_hold | 1 flag | at least 1 flag | met | met on the schematic |
| fs_1v32_70c | 1.32 | 70 | 1 | wake_bits_correct | 64 bits | at least 64 bits | met | met on the schematic |
| fs_1v32_70c | 1.32 | 70 | 1 | t_wake_ns | 81.76 ns | at most 100 ns | met | met on the schematic |
| fs_1v08_0c | 1.08 | 0 | 1 | settled_hold | 1 flag | at least 1 flag | met | met on the schematic |
| fs_1v08_0c | 1.08 | 0 | 1 | wake_bits_correct | 64 bits | at least 64 bits | met | met on the schematic |
| fs_1v08_0c | 1.08 | 0 | 1 | t_wake_ns | 82.55 ns | at most 100 ns | met | met on the schematic |
| tt_1v08_70c | 1.08 | 70 | 1 | settled_hold | 1 flag | at least 1 flag | met | met on the schematic |
| tt_1v08_70c | 1.08 | 70 | 1 | wake_bits_correct | 64 bits | at least 64 bits | met | met on the schematic |
| tt_1v08_70c | 1.08 | 70 | 1 | t_wake_ns | 82.61 ns | at most 100 ns | met | met on the schematic |
| tt_1v32_0c | 1.32 | 0 | 1 | settled_hold | 1 flag | at least 1 flag | met | met on the schematic |
| tt_1v32_0c | 1.32 | 0 | 1 | wake_bits_correct | 64 bits | at least 64 bits | met | met on the schematic |
| tt_1v32_0c | 1.32 | 0 | 1 | t_wake_ns | 81.62 ns | at most 100 ns | met | met on the schematic |

Commands, each from the project's root, with run time and exit status:

- `signoff sim signoff/dubhe.toml wake --corner ss --at vdd=1.08 --at temp=70 --at load_scale=0.7 --out build/crossings/wake_ss_1v08_70c -j 1` (348 s, exit 0)
- `signoff sim signoff/dubhe.toml wake --corner ss --at vdd=1.32 --at temp=0 --at load_scale=0.7 --out build/crossings/wake_ss_1v32_0c -j 1` (350 s, exit 0)
- `signoff sim signoff/dubhe.toml wake --corner sf --at vdd=1.08 --at temp=70 --at load_scale=1 --out build/crossings/wake_sf_1v08_70c -j 1` (244 s, exit 1)
- `signoff sim signoff/dubhe.toml wake --corner sf --at vdd=1.32 --at temp=0 --at load_scale=1 --out build/crossings/wake_sf_1v32_0c -j 1` (350 s, exit 0)
- `signoff sim signoff/dubhe.toml wake --corner ff --at vdd=1.08 --at temp=70 --at load_scale=1.3 --out build/crossings/wake_ff_1v08_70c -j 1` (344 s, exit 0)
- `signoff sim signoff/dubhe.toml wake --corner ff --at vdd=1.32 --at temp=0 --at load_scale=1.3 --out build/crossings/wake_ff_1v32_0c -j 1` (345 s, exit 0)
- `signoff sim signoff/dubhe.toml wake --corner fs --at vdd=1.32 --at temp=70 --at load_scale=1 --out build/crossings/wake_fs_1v32_70c -j 1` (356 s, exit 0)
- `signoff sim signoff/dubhe.toml wake --corner fs --at vdd=1.08 --at temp=0 --at load_scale=1 --out build/crossings/wake_fs_1v08_0c -j 1` (361 s, exit 0)
- `signoff sim signoff/dubhe.toml wake --corner tt --at vdd=1.08 --at temp=70 --at load_scale=1 --out build/crossings/wake_tt_1v08_70c -j 1` (352 s, exit 0)
- `signoff sim signoff/dubhe.toml wake --corner tt --at vdd=1.32 --at temp=0 --at load_scale=1 --out build/crossings/wake_tt_1v32_0c -j 1` (358 s, exit 0)

## startup

Block: sequencer and power switches from a supply ramp. Extracted netlist of dubhe_column; the other cells run on their schematics.

| Crossing | Supply (V) | Temperature (C) | Load scale | Figure | Value | Limit | Result | signoff row line |
|---|---:|---:|---:|---|---:|---|---|---|
| ss_1v08_70c | 1.08 | 70 | 0.7 | t_ready_ns | 62.4 ns | at most 100 ns | met | met on the schematic |
| ss_1v32_0c | 1.32 | 0 | 0.7 | t_ready_ns | 61.37 ns | at most 100 ns | met | met on the schematic |
| sf_1v08_70c | 1.08 | 70 | 1 | t_ready_ns | 61.98 ns | at most 100 ns | met | met on the schematic |
| sf_1v32_0c | 1.32 | 0 | 1 | t_ready_ns | 61.19 ns | at most 100 ns | met | met on the schematic |
| ff_1v08_70c | 1.08 | 70 | 1.3 | t_ready_ns | 61.61 ns | at most 100 ns | met | met on the schematic |
| ff_1v32_0c | 1.32 | 0 | 1.3 | t_ready_ns | 61.03 ns | at most 100 ns | met | met on the schematic |
| fs_1v32_70c | 1.32 | 70 | 1 | t_ready_ns | 61.26 ns | at most 100 ns | met | met on the schematic |
| fs_1v08_0c | 1.08 | 0 | 1 | t_ready_ns | 61.9 ns | at most 100 ns | met | met on the schematic |
| tt_1v08_70c | 1.08 | 70 | 1 | t_ready_ns | 61.94 ns | at most 100 ns | met | met on the schematic |
| tt_1v32_0c | 1.32 | 0 | 1 | t_ready_ns | 61.18 ns | at most 100 ns | met | met on the schematic |

Commands, each from the project's root, with run time and exit status:

- `signoff sim signoff/dubhe.toml startup --corner ss --at vdd=1.08 --at temp=70 --at load_scale=0.7 --out build/crossings/startup_ss_1v08_70c -j 1` (198 s, exit 0)
- `signoff sim signoff/dubhe.toml startup --corner ss --at vdd=1.32 --at temp=0 --at load_scale=0.7 --out build/crossings/startup_ss_1v32_0c -j 1` (198 s, exit 0)
- `signoff sim signoff/dubhe.toml startup --corner sf --at vdd=1.08 --at temp=70 --at load_scale=1 --out build/crossings/startup_sf_1v08_70c -j 1` (187 s, exit 0)
- `signoff sim signoff/dubhe.toml startup --corner sf --at vdd=1.32 --at temp=0 --at load_scale=1 --out build/crossings/startup_sf_1v32_0c -j 1` (196 s, exit 0)
- `signoff sim signoff/dubhe.toml startup --corner ff --at vdd=1.08 --at temp=70 --at load_scale=1.3 --out build/crossings/startup_ff_1v08_70c -j 1` (195 s, exit 0)
- `signoff sim signoff/dubhe.toml startup --corner ff --at vdd=1.32 --at temp=0 --at load_scale=1.3 --out build/crossings/startup_ff_1v32_0c -j 1` (202 s, exit 0)
- `signoff sim signoff/dubhe.toml startup --corner fs --at vdd=1.32 --at temp=70 --at load_scale=1 --out build/crossings/startup_fs_1v32_70c -j 1` (205 s, exit 0)
- `signoff sim signoff/dubhe.toml startup --corner fs --at vdd=1.08 --at temp=0 --at load_scale=1 --out build/crossings/startup_fs_1v08_0c -j 1` (215 s, exit 0)
- `signoff sim signoff/dubhe.toml startup --corner tt --at vdd=1.08 --at temp=70 --at load_scale=1 --out build/crossings/startup_tt_1v08_70c -j 1` (202 s, exit 0)
- `signoff sim signoff/dubhe.toml startup --corner tt --at vdd=1.32 --at temp=0 --at load_scale=1 --out build/crossings/startup_tt_1v32_0c -j 1` (207 s, exit 0)

## Misses and failures

- access at ss_1v08_70c (1.08 V, 70 C, load scale 0.7): the run failed, so vssa_read_mv, vddp_droop_pct, t_access_ns, split_mv have no value: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.0804e-07, timestep = 2.5e-20: trouble with node "vdd", tran simulation(s) aborted and 1 more; see build/crossings/access_ss_1v08_70c/spec/access/ss_load_scale_0.7_temp_70.0_vdd_1.08/run.log
- access at sf_1v08_70c (1.08 V, 70 C, load scale 1): the run failed, so vssa_read_mv, vddp_droop_pct, t_access_ns, split_mv have no value: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.42363e-07, timestep = 2.5e-20: trouble with node "vdd", tran simulation(s) aborted and 1 more; see build/crossings/access_sf_1v08_70c/spec/access/sf_load_scale_1.0_temp_70.0_vdd_1.08/run.log
- wake at sf_1v08_70c (1.08 V, 70 C, load scale 1): the run failed, so settled_hold, wake_bits_correct, t_wake_ns have no value: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.1, timestep = 6.25e-15: trouble with node "vdd", tran simulation(s) aborted and 1 more; see build/crossings/wake_sf_1v08_70c/spec/wake/sf_load_scale_1.0_temp_70.0_vdd_1.08/run.log

## Other findings in the logs

- access, ngspice warns that subcircuits are defined twice and ignores the second copy: sg13g2_and2_1, sg13g2_buf_2, sg13g2_dlygate4sd1_1, sg13g2_inv_1, sg13g2_nand2_1 (at ss_1v32_0c, sf_1v32_0c, ff_1v08_70c, ff_1v32_0c, fs_1v32_70c, fs_1v08_0c, tt_1v08_70c, tt_1v32_0c)
- sense_offset, ngspice: Warning: singular matrix:  check node xdut.xsense_qs (at fs_1v32_70c sample 2)
- sense_offset, ngspice: Warning: singular matrix:  check node xdut.xsense_inr (at fs_1v08_0c sample 1)
- sense_offset, ngspice: Warning: singular matrix:  check node n.xdut.x173.nsg13_lv_pmos#NOI (at fs_1v08_0c sample 2, tt_1v08_70c sample 3)
- sense_offset, ngspice: Warning: singular matrix:  check node n.xdut.x121.nsg13_lv_pmos#NOI (at tt_1v08_70c sample 3)
- retention, ngspice warns that subcircuits are defined twice and ignores the second copy: sg13g2_and2_1, sg13g2_buf_2, sg13g2_dlygate4sd1_1, sg13g2_inv_1, sg13g2_nand2_1 (at ss_1v08_70c, ss_1v32_0c, sf_1v08_70c, sf_1v32_0c, ff_1v08_70c, ff_1v32_0c, fs_1v32_70c, fs_1v08_0c, tt_1v08_70c, tt_1v32_0c)
- wake, ngspice warns that subcircuits are defined twice and ignores the second copy: sg13g2_and2_1, sg13g2_buf_2, sg13g2_dlygate4sd1_1, sg13g2_inv_1, sg13g2_nand2_1 (at ss_1v08_70c, ss_1v32_0c, sf_1v32_0c, ff_1v08_70c, ff_1v32_0c, fs_1v32_70c, fs_1v08_0c, tt_1v08_70c, tt_1v32_0c)
- startup, ngspice warns that subcircuits are defined twice and ignores the second copy: sg13g2_and2_1, sg13g2_buf_2, sg13g2_dlygate4sd1_1, sg13g2_inv_1, sg13g2_nand2_1 (at ss_1v08_70c, ss_1v32_0c, sf_1v08_70c, sf_1v32_0c, ff_1v08_70c, ff_1v32_0c, fs_1v32_70c, fs_1v08_0c, tt_1v08_70c, tt_1v32_0c)
