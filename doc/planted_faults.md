# Planted faults

A planted fault is a designer's slip, kept as a patch in tests/faults/ and applied by the sign-off to a copy of the project. Each entry names the check that must catch it, a row of signoff/dubhe.toml or the drawn column's lvs check in signoff/dubhe_column.toml, and each was run against that check before it was entered.

## Entered

| Fault | Patch | Row | Measured before entry |
|---|---|---|---|
| The VDDP discharge device's gate is wired to FTR instead of HDR_B, so it pulls on VDDP against the header whenever the macro is active | discharge_gate_on_footer.patch | read_current (at most 50 uA, tt) | 150.3 uA at tt (`signoff sim signoff/dubhe.toml read_power --corner tt` on a patched copy, 2026-12-25) |
| Every column's VSSA port wired to VSS in the array's netlist, the circuit that the column's VSSA strap joined to VSS in the layout would make | array_vssa_to_vss.patch | retention_current (at most 120 nA, ff) | 213.2 nA at ff (`signoff sim signoff/dubhe.toml retention --corner ff` on a patched copy, 2026-12-25) |
| The sequencer's header and footer decodes swapped, so wake turns the header on while the footer is still off and power-down turns the footer off before the header | sequencer_header_before_footer.patch | sequencer_bench (at most 0 failures) | 12171 failures, 7298 of them in the switch order and 4873 against the state table (`signoff sim signoff/dubhe.toml sequencer` on a patched clone of commit 73b9b0c, 2026-12-26) |
| The footer's width typed as 400 um instead of 40 um, so its off current in sleep pulls VSSA nearly to VSS and the cells lose their source bias; it moves the model's i_cell_leak and i_column_leak (below) | footer_width_tenfold.patch | retention_current (at most 120 nA, ff) | 164.67 nA at ff, 53.55 nA without it (`signoff sim signoff/dubhe.toml retention --corner ff` on patched and clean copies of the working tree of 2026-12-26) |
| The write driver's reset stack drawn without its via2 at (1.995, 6.47), so the latch's RESET_B stops on its metal2 pad under the ISO_B line and floats (layout/dubhe_column.tcl) | layout_reset_via_missing.patch, build `make layout` | lvs of the drawn column (signoff/dubhe_column.toml) | "caught by lvs:dubhe_column: 92 nets in the layout, 91 in the schematic; in the layout, port ISO_B lacks 1 sg13_lv_nmos gate, 1 sg13_lv_pmos gate", in 5 s (`signoff run signoff/dubhe_column.toml --only faults -j 1` on a copy of commit e8d77c6 with the entry added, 2026-12-27) |

## The circuit fault that moves a figure of the model

footer_width_tenfold.patch types the footer's width in the power switch's schematic as 400 um instead of 40 um, with the same 20 fingers. The footer is off in sleep, and its leakage carries the array's current to VSS at a far lower VSSA than the clamp's: the settled sleep VSSA falls from 412.5 mV to 22.5 mV at ff, the off pull-downs lose their source bias, and the array's current from VDD rises 3.7 times. The model bench measures i_cell_leak at the sleep VSSA of its sleep_wake deck, and i_column_leak from that deck's array current, so the slip moves both, and with them the model's retention current, which stays equal to the retention bench's figure to 0.01 nA with and without the slip.

| Figure at ff | Without the fault | With it | Bench |
|---|---:|---:|---|
| i_retention_na, the retention_current row (at most 120 nA) | 53.55 nA | 164.67 nA | retention |
| sleep VSSA | 412.5 mV | 22.5 mV | retention |
| array current from VDD | 41.9 nA | 153.0 nA | retention |
| footer current | 22.6 nA | 143.6 nA | retention |
| i_cell_leak | 0.130 nA | 0.402 nA | model (decks sleep_wake and cell_leak) |
| i_column_leak | 0.538 nA | 3.124 nA | model (decks sleep_wake and cell_leak) |
| i_header_off | 11.74 nA | 11.74 nA | model (deck sleep_wake) |
| t_footer_on | 0.547 ns | 0.733 ns | model (deck sleep_wake) |
| vssa_read | 16.7 mV | 1.6 mV | model (deck sense_output) |
| model_retention_na | 53.55 nA | 164.67 nA | model |

The wider footer also settles VSSA 0.19 ns later after its turn-on edge, and holds VSSA lower during reads.

The model's figures above come from the model bench as it stood in commit 7dfac6e, whose sleep_wake and cell_leak decks measured the sleep parameters. Those decks no longer run in CI (design note Real-number model, Sleep parameters), so in CI the slip is caught by the retention row on the transistors, and the model's parameters that it moves are measured only by a run of those decks outside CI.

Runs: `signoff sim signoff/dubhe.toml retention --corner ff -j 1` and `signoff sim signoff/dubhe.toml model --corner ff -j 1` on a clean copy and on a copy with the patch applied and `make netlist` run, both copies of the working tree of 2026-12-26 on commit 7dfac6e, run on 2026-12-26 beside other simulations. The model bench stopped on these copies because the top level instanced sg13g2_nor2_1 and sg13g2_nor2_2 and its cell list did not name them, so both copies named them in the model bench's cell list for these runs; the sleep_wake and cell_leak decks do not instance them. The model bench was model/model_bench.py as it stood in the copies, measuring the block parameters and the transistors' access in one run. The sign-off's own fault check, `signoff run signoff/dubhe.toml --only faults -j 1` on a copy whose only [[fault]] was this one, ran the row on the patched copy and failed it at 164.67 nA at ff; its clean pass, which runs the whole specification, was stopped after 15 minutes in func, so that check's verdict was not seen.

Other slips in the power switch, run the same way at ff (retention bench; model bench where given):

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
