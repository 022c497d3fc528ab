# Planted faults

A planted fault is a designer's slip, kept as a patch in tests/faults/ and applied by the sign-off to a copy of the project. Each entry in signoff/dubhe.toml names the row that must catch it, and each was run against that row before it was entered. The faults of the specification that are not entered yet stand in signoff/pending.

## Entered

| Fault | Patch | Row | Measured before entry |
|---|---|---|---|
| The VDDP discharge device's gate is wired to FTR instead of HDR_B, so it pulls on VDDP against the header whenever the macro is active | discharge_gate_on_footer.patch | read_current (at most 50 uA, tt) | 150.3 uA at tt (`signoff sim signoff/dubhe.toml read_power --corner tt` on a patched copy, 2026-12-25) |
| Every column's VSSA port wired to VSS in the array's netlist, the circuit that the column's VSSA strap joined to VSS in the layout would make; it stands in for the layout fault | array_vssa_to_vss.patch | retention_current (at most 120 nA, ff) | 213.2 nA at ff (`signoff sim signoff/dubhe.toml retention --corner ff` on a patched copy, 2026-12-25) |
| The sequencer's header and footer decodes swapped, so wake turns the header on while the footer is still off and power-down turns the footer off before the header | sequencer_header_before_footer.patch | sequencer_bench (at most 0 failures) | 12171 failures, 7298 of them in the switch order and 4873 against the state table (`signoff sim signoff/dubhe.toml sequencer` on a patched clone of commit 73b9b0c, 2026-12-26) |

## Tried and not entered

| Slip | Outcome | Run |
|---|---|---|
| The WEN isolation gate's enable tied to VDDC instead of ISO_B (the review's example) | Escapes. Wake read back 64 of 64 bits and 83.2 ns, because the timing block's latches are reset by ISO themselves, so WEN stays low while the macro is isolated | `signoff sim signoff/dubhe.toml wake --corner ss` on a patched copy, 2026-12-25 |
| The column's VSSA strap drawn from the VSS strap's edge, joining VSSA to VSS over the array (the plan's layout example) | No figure. The sign-off does not extract a column whose VSSA and VSS ports are shorted, and its fault check reports "no item of spec:retention_current went from pass to fail" | `signoff run` of a configuration holding retention_current and this fault alone, 2026-12-25 |
| The bitcell's VSSA via placed under the VSS strap, so that the pull-down sources sit on VSS while the VSSA port stays on the write drivers | No figure. The layout no longer matches the schematic, so the extracted netlist keeps Magic's own net names, ngspice reports every .ic on a cell's storage node as a non-existent node, and the run gives no value | `signoff sim signoff/dubhe.toml retention --corner ff` on a patched copy, 2026-12-25 |
| The bitcell's pull-up gates drawn at the minimum length of 0.13 um instead of 0.5 um | No figure. `signoff extract` refuses the column because the sizes differ from the schematic | `signoff extract signoff/dubhe_column.toml dubhe_column` on a patched copy, 2026-12-25 |

The sign-off simulates a drawn column only when it matches its schematic, so a layout slip that changes connectivity or a device size is caught by LVS and gives no figure. A layout fault for a row must therefore leave the netlist matching and act through what LVS does not compare (wiring capacitance, junction areas), with enough effect to cross a limit. None was found in this round, so the layout fault stays in signoff/pending with a reason that starts with 'tool:', and the array fault above stands in for it.
