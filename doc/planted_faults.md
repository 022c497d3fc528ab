# Planted faults

A planted fault is a designer's slip, kept as a patch in tests/faults/ and applied by the sign-off to a copy of the project. Each entry names the check that must catch it, a row of signoff/dubhe.toml or the drawn column's lvs check in signoff/dubhe_column.toml, and each was run against that check before it was entered.

## Entered

| Fault | Patch | Row | Measured before entry |
|---|---|---|---|
| The VDDP discharge device's gate is wired to FTR instead of HDR_B, so it pulls on VDDP against the header whenever the macro is active | discharge_gate_on_footer.patch | read_current (at most 50 uA, tt) | 150.3 uA at tt (`signoff sim signoff/dubhe.toml read_power --corner tt` on a patched copy, 2026-12-25) |
| Every column's VSSA port wired to VSS in the array's netlist, the circuit that the column's VSSA strap joined to VSS in the layout would make | array_vssa_to_vss.patch | retention_current (at most 120 nA, ff) | 213.2 nA at ff (`signoff sim signoff/dubhe.toml retention --corner ff` on a patched copy, 2026-12-25) |
| The sequencer's header and footer decodes swapped, so wake turns the header on while the footer is still off and power-down turns the footer off before the header | sequencer_header_before_footer.patch | sequencer_bench (at most 0 failures) | 12171 failures, 7298 of them in the switch order and 4873 against the state table (`signoff sim signoff/dubhe.toml sequencer` on a patched clone of commit 73b9b0c, 2026-12-26) |
| The footer's model typed as the thin-oxide sg13_lv_nmos with the thick-oxide footer's 246 um and L = 0.45 um, so its off current in sleep pulls VSSA nearly to VSS and the cells lose their source bias; it moves the model's sleep VSSA, footer current and retention current (below) | footer_thin_oxide.patch | retention_current (at most 120 nA, ff) | 185.98 nA at ff, 37.94 nA without it (`signoff sim signoff/dubhe.toml retention --corner ff -j 1` on a patched copy of commit 35ec8a4, with the redesigned sense amplifier, after `make netlist benches`, 2026-12-27) |
| The switch driver's ISO pull-down (Miso_out_n, 10 um at L = 0.45 um, off in sleep with VDDC across it) typed as the thin-oxide sg13_lv_nmos | switch_driver_thin_oxide.patch | sleep_current_whole (at most 120 nA, ff) | 177.12 nA at ff, VDDC 139.17 nA, against 93.81 and 55.87 nA without it (the same run on a patched copy of the working tree before commit 35ec8a4, with the redesigned sense amplifier, after `make netlist`, 2026-12-27) |
| The write driver's reset stack drawn without its via2 at (1.995, 6.47), so the latch's RESET_B stops on its metal2 pad under the ISO_B line and floats (layout/dubhe_column.tcl) | layout_reset_via_missing.patch, build `make layout` | lvs of the drawn column (signoff/dubhe_column.toml) | "caught by lvs:dubhe_column: 92 nets in the layout, 91 in the schematic; in the layout, port ISO_B lacks 1 sg13_lv_nmos gate, 1 sg13_lv_pmos gate", in 5 s (`signoff run signoff/dubhe_column.toml --only faults -j 1` on a copy of commit e8d77c6 with the entry added, 2026-12-27) |

With the thick-oxide power switch, array_vssa_to_vss gave no figure in the CI attempt of commit 6ce26d8: with VSSA tied to VSS neither the footer nor the clamp carries current, and the retention bench's footer share divided 0 by 0. The bench now adds 1e-12 nA to the divisor, and the patched copy of commit 5138d86 gave 202.13 nA at ff (`signoff sim signoff/dubhe.toml retention --corner ff -j 1`, 2026-12-27), which fails the row.

## The circuit fault that moves a figure of the model

footer_thin_oxide.patch types the footer's model in the power switch's schematic as sg13_lv_nmos, keeping the thick-oxide footer's 246 um, 41 fingers and L = 0.45 um. The footer is off in sleep, and a thin-oxide device of that width leaks far more than the array: its off current carries the array's current to VSS at a far lower VSSA than the clamp's, the off pull-downs lose their source bias, and the array's current from VDD rises about five times. The access bench's sleep sweep simulates the patched switch beside one bitcell and one column's bitline paths, so the slip moves the model's footer current, its sleep VSSA and with them its retention current. The retention bench probes the footer by the model that the schematic names, so the fault's build writes the benches again (`make netlist benches`). In CI the fault is entered against the retention row on the transistors, which it fails at ff; the model's figures below are those of the access bench on a patched copy.

| Figure at ff | Without the fault | With it | Bench |
|---|---:|---:|---|
| i_retention_na, the retention_current row (at most 120 nA) | 37.94 nA | 185.98 nA | retention |
| sleep VSSA | 497.8 mV | 6.2 mV | retention |
| footer current | 0.58 nA | 176.00 nA | retention |
| clamp current | 27.37 nA | 0.009 nA | retention |

Runs: the retention figures are `signoff sim signoff/dubhe.toml retention --corner ff -j 1` on the working tree of this change and on a patched copy of it after `make netlist benches`, 2026-12-27. The access bench on a patched copy, which gives the model's figures, was started at low priority beside the CI attempts and did not finish, so the model's footer current, sleep VSSA and retention current with this fault are not measured yet; the figures with the fault above are from the redesigned sense amplifier (commit 35ec8a4), whose sleep VDD figures the landed one does not change at ff.

The fault footer_width_tenfold, the lv footer typed 400 um wide instead of 40 um, was entered against the thin-oxide footer and caught at 164.67 nA (CI run of fb7d716). Its patch no longer applies to the thick-oxide footer, and ten times that footer's off current at ff is about 6 nA (from the 0.58 nA above) beside the clamp's 27 nA, so the same slip on the new footer was not run as a fault; footer_thin_oxide replaces it.

Other slips in the earlier thin-oxide power switch (lv header of 18 um, lv footer of 40 um), run the same way at ff (retention bench; model bench where given) on the working trees of 2026-12-26 and 2026-12-27:

| Slip | i_retention_na | Model parameter | Outcome |
|---|---:|---|---|
| The header's width typed as 180 um instead of 18 um, 12 fingers kept | 124.26 nA | i_header_off 11.74 to 82.46 nA, model_retention_na 124.26 nA, t_header_on 7.52 to 2.02 ns | Caught by 4.3 nA only: the header current rose seven times, 11.66 to 81.62 nA, not ten, as the off current per um is lower in fingers of 15 um than of 1.5 um (the row below shows the same in the other direction). A retention current 4.3 nA lower would let it escape, so it was not entered |
| The header's fingers typed as 120 instead of 12 | 76.97 nA | not run | Escapes; header current 11.66 to 35.10 nA |
| The clamp's upper device sourced on VSS, leaving a single diode | 70.20 nA | not run | Escapes; sleep VSSA 239.3 mV, array current 58.5 nA |

## Tried and not entered

| Slip | Outcome | Run |
|---|---|---|
| The WEN isolation gate's enable tied to VDDC instead of ISO_B (the review's example) | Escapes. Wake read back 64 of 64 bits and 83.2 ns, because the timing block's latches are reset by ISO themselves, so WEN stays low while the macro is isolated | `signoff sim signoff/dubhe.toml wake --corner ss` on a patched copy, 2026-12-25 |
| The column's VSSA strap drawn from the VSS strap's edge, joining VSSA to VSS over the array (the plan's layout example) | No figure. The sign-off does not extract a column whose VSSA and VSS ports are shorted, and its fault check reports "no item of spec:retention_current went from pass to fail" | `signoff run` of a configuration holding retention_current and this fault alone, 2026-12-25 |
| The bitcell's VSSA via placed under the VSS strap, so that the pull-down sources sit on VSS while the VSSA port stays on the write drivers | No figure. The layout no longer matches the schematic, so the extracted netlist keeps Magic's own net names, ngspice reports every .ic on a cell's storage node as a non-existent node, and the run gives no value | `signoff sim signoff/dubhe.toml retention --corner ff` on a patched copy, 2026-12-25 |
| The bitcell's pull-up gates drawn at the minimum length of 0.13 um instead of 0.5 um | No figure. `signoff extract` refuses the column because the sizes differ from the schematic | `signoff extract signoff/dubhe_column.toml dubhe_column` on a patched copy, 2026-12-25 |

The sign-off simulates a drawn column only when it matches its schematic, so a layout slip that changes connectivity or a device size gives no figure to a row, as the runs above show. Such a slip is caught by the column's lvs check instead, and a [[fault]] entry may name that check, so the layout fault layout_reset_via_missing is entered in signoff/dubhe_column.toml with `fails = "lvs"`. The circuit fault array_vssa_to_vss stays as a fault of its own.
