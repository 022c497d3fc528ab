# dubhe-retain

dubhe-retain is a 16-word by 16-bit SRAM hard macro on IHP SG13G2, built from sg13_lv transistors, that keeps a power-management chip's trim and sequencer state through sleep. In power-down an always-on sequencer isolates the macro, opens the PMOS header so that the periphery supply VDDP collapses, and opens the NMOS footer so that two diode-connected NMOS in series raise the array source VSSA. Wake retraces the same steps: footer on, header on, isolation off. Accesses are single-edge at up to 50 MHz.

The leaf cells are xschem schematics in xschem/. Everything above them is hand-written SPICE in spice/. One bit column (16 bitcells, precharge, write driver and sense amplifier) is drawn by a Magic Tcl script in layout/, and every whole-macro bench simulates sixteen copies of its extracted netlist. The sequencer is SystemVerilog in rtl/, taken through the kit's stock OpenROAD flow by the scripts in flow/ and written out from the flow's final netlist as a SPICE netlist. The read-margin model is Python in model/.

## Block diagram

```
 VDD ──┬──────────────────────────────┬───────────────── header (HDR_B) ── VDDP
       │                              │                                      │
       │   ┌──────────┐ WL[15:0] ┌────┴─────────────────────────────┐        │
 A,CE ─┼──►│ timing   ├─AL──────►│ decoder: 2 predecoders,          │◄───────┤
 WE ───┼──►│ latches, │ WLEN ───►│ 16 row drivers, WL clamps (ISO)  │        │
 CLK ──┼──►│ SAE chain│          └──────────────┬───────────────────┘        │
       │   └──┬───────┘                         │ WL                         │
       │      │ WLEN WEN SAE PCHR               ▼                            │
       │   ┌──▼────────────┐ PCH_B  ┌──────────────────────────────────┐     │
       │   │ isolation      ├──────►│ 16 columns: 16 bitcells,         │◄────┘
       │   │ (VDDC, ISO)    │ WEN,SAE│ precharge, write driver, sense   │
       │   └──▲─────────┬──┘       │ amplifier                        │── D[15:0]
       │      │ ISO     │ Q[15:0]◄─┤                                  │
       │   ┌──┴───────┐ │          └──────────────┬───────────────────┘
 PD ───┼──►│ sequencer├─┴─► READY                 │ VSSA
 RST_N ┼──►│ (VDDC)   ├─ HDR_B, FTR          footer (FTR) and clamp ── VSS
       │   └──────────┘
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | array, precharge and header source, always on |
| VDDC | supply | sequencer, isolation and wordline clamps, always on, tied to VDD on chip |
| VSS | supply | ground and every NMOS body |
| CLK | input | clock, accesses and sequencer steps at the rising edge |
| RST_N | input | asynchronous reset of the sequencer to sleep (state 0) |
| PD | input | power-down request, one step of the ladder at each edge |
| CE, WE | input | access enable and write enable, latched while CLK is low |
| A[3:0] | input | word address, latched while CLK is low |
| D[15:0] | input | write data, latched while CLK is low |
| Q[15:0] | output | read data, held until the next read, 0 while isolated |
| READY | output | state 3 and PD low: an access is taken at the next edge |

## Results

| Row | Limit | Worst figure | At | Source | Status |
|---|---|---:|---|---|---|
| Function, typical (bits read back) | 512 | 512 | tt | schematic | met |
| Function, every corner (bits read back) | 512 | 512 | all five corners | schematic | met |
| Read access, wordline rise to Q | at most 4 ns | 2.645 ns | ss | schematic | met on the schematic; met on the extracted column in the runs named below |
| Bitline split at sense enable | at least 60 mV | 1026 mV | sf | schematic | met |
| Read margin, mean minus 4 sigma (2 samples of 200 cells) | at least 40 mV | 280.3 mV | fs | schematic | met |
| Read margin with one pull-up aged by 50 mV (stretch) | above 0 mV | 278.3 mV | fs | schematic | met |
| Hold margin in sleep, mean minus 3 sigma (30 samples) | at least 50 mV | 209.9 mV | ss | schematic | met |
| Retention current | at most 120 nA | 48.66 nA | ff | schematic | met |
| Retention current (stretch) | at most 80 nA | 48.66 nA | ff | schematic | met |
| Sequencer and isolation current on VDDC (reported) | none | 176.3 nA | ff | schematic | reported |
| Wake request to first valid read | at most 100 ns | 83.91 ns | ss | schematic | met |
| Supply current, continuous reads at 10 MHz | at most 50 uA | 32.91 uA | tt | schematic | met |
| Sense-amplifier offset sigma (30 samples) | at most 12 mV | 4.50 mV | ff | schematic | met on the schematic; 6.78 mV at ff on the extracted column in the run of a3568b2 named below |
| Reset release to READY after a supply ramp | at most 100 ns | 61.69 ns | ss | schematic | met |
| Margin model mean against a 400-cell population | at most 10 % | 0.34 % | sf | model against schematic | met |
| Margin model sigma against a 400-cell population | at most 20 % | 3.83 % | fs | model against schematic | met |
| Read margin at the model's supply floor, mean minus 4 sigma (400 cells) | at least 0 mV | 80.5 mV | ff | schematic | met in the runs named below the table |
| Margin model mean against a 400-cell population at the floor | at most 10 % | 1.13 % | fs | model against schematic | met in the runs named below the table |
| Margin model sigma against a 400-cell population at the floor | at most 20 % | 18.53 % | ss | model against schematic | met in the runs named below the table |
| Margin model mean against a 400-cell population at 0.8 VDD | at most 10 % | 0.65 % | tt | model against schematic | met in the runs named below the table |
| Margin model sigma against a 400-cell population at 0.8 VDD | at most 20 % | 6.00 % | fs | model against schematic | met in the runs named below the table |
| Real-number model's read access against the transistors | at most 15 % | 0.47 % | tt | model against the extracted column | met at tt in the run named below the table; ss, ff, sf and fs not run |
| Supply points where the model's read-failure flag disagrees with margin.py | 0 | 0 of 10 | tt | SystemVerilog model against margin.py | met at tt in the run named below the table |
| Sequencer bench failures | 0 | 0 | no corner | RTL in the model, Icarus | met, in the run named below the table |
| Longest power-down or wake | at most 4 cycles | 3 cycles | no corner | RTL in the model, Icarus | met, in the run named below the table |
| Sequencer reset test in Icarus (outputs unknown after reset) | at most 0 | 0 | gate-level netlist | flow | met |
| Sequencer setup slack, slow and fast corners, 5% derate | at least 0 ns | 11.333 ns | slow | flow | met |
| Sequencer hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.182 ns | fast | flow | met |
| Sequencer detailed-route violations | at most 0 | 0 | final database | flow | met |

The four sequencer rows from the flow come from `signoff sim signoff/dubhe.toml sequencer_flow` and `signoff sim signoff/dubhe.toml sequencer_reset` on commit 9fbeb32, 2026-12-26 (design note Power-down sequencer). Every whole-macro figure above was simulated with the sequencer netlist that Yosys wrote before the flow; the flow's netlist adds port and clock buffers, which delay READY by about 0.2 ns in the sequencer's own transistor check, and no CI run has simulated the macro benches on it yet (the datasheet's own runs of 2026-12-26 do). In those runs the wake bench at ss, 1.08 V and 0 C stopped with "Timestep too small" where the clock restarts after the hold, and gave no figure; it ran at ss, 1.08 V and 70 C (83.26 ns). The datasheet, under Power-down and wake, gives the runs.

The column has been drawn since this table was made, and every whole-macro bench now simulates its extracted netlist. The sign-off run on a clean clone of commit a3568b2, 2026-12-25, the first on the extracted column, gave read access 2.1 ns at ss, bitline split 1014 mV at sf and sense-amplifier offset sigma 6.78 mV at ff (30 samples), each met on the extracted column, but func stopped at fs (failure note Long steps on the extracted macro). The later runs, with the fixes for that stop, have not ended within CI's 120 minutes (design note Bench run times); in the one on commit b0bd64b, 2026-12-26, stopped after 88 minutes of sign-off, access met its row at all five corners, 1.041 ns at ff to 2.101 ns at ss. The table has therefore not been regenerated and still gives the schematic macro's figures: every figure in it except retention, the two sequencer bench rows and the four rows from the flow comes from the CI run: `signoff run signoff/dubhe.toml` in .ci/run on a clean clone of commit a7cafef, 2026-12-25. That run's retention bench stopped on a waveform line that named an unsaved vector, so the retention figures come from `signoff sim signoff/dubhe.toml retention --corner ff`, 2026-12-25, on the bench as committed after a7cafef; the bench's figures are unchanged by that fix.

The project's configuration adds rows of its own for two cases of the second review of the plan (the project's design review, S1 and S2):

| Own row | Limit | Worst figure | At | Status |
|---|---|---:|---|---|
| VSSA peak during a read of all 16 columns, the VSSA at which read_margin runs | at most 25 mV | 17.1 mV | ff | met |
| Sleep settled before each wake in func, before wake, before the retention measurement and before the hold margin | flag 1 | 1 | every run | met |

These figures were printed by the same CI run, before the rows were added to the configuration; the retention bench's flag comes from its run at ff named above. The CI run on commit 148d6b7 judged all six rows met, with the same worst figures.

The datasheet in doc/ describes operation, timing and the sleep operating point, gives the characteristics at the corners with the run behind each figure, and carries plots drawn from sign-off run folders by `make plots`. The design note Bench run times gives each bench's run time. The two sequencer bench rows come from `signoff sim signoff/dubhe.toml sequencer` on commit 73b9b0c, 2026-12-26, not from a CI run; the design note Power-down sequencer describes the bench. The two model rows come from `signoff sim signoff/dubhe.toml model --corner tt` on commit c828120, 2026-12-26, not from a CI run; the design note Real-number model describes the bench and gives its block figures. Since the macro simulates the flow's sequencer netlist, wake at ss stops during its third read, so its three rows stand in signoff/pending (failure note Wake at ss stops with the flow's sequencer netlist). The five rows of the margin model at its floor and at 0.8 VDD come from `signoff sim signoff/dubhe.toml margin_model --corner CORNER` at each corner on commit 7f836e0, 2026-12-26, not from a CI run; the design note Read-margin model away from the corner's supply gives every figure.

## Commands

The tools come with the machine image: ngspice, xschem, Magic, Yosys with read_slang, OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow) with OpenROAD and KLayout, Icarus Verilog 13 and the IHP SG13G2 kit under PDK_ROOT. The project also needs `signoff`, its sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. Python needs numpy, scipy, matplotlib and pytest.

| Command | What it does |
|---|---|
| `make sim` | netlists the leaves and runs the typical function bench, `signoff sim signoff/dubhe.toml func --corner tt` |
| `make check` | the tests: rebuilds the netlists and the layout, compares the generated files, runs the tests, prints signoff/pending and runs `signoff run` whole on every configuration in signoff/ (signoff/dubhe_column.toml and signoff/dubhe.toml) |
| `make flow` | takes the sequencer through the stock OpenROAD flow in build/flow and prints its slack and route violations |
| `make sequencer-reset` | runs the flow again and the Icarus reset test on its final netlist |
| `make plots RUN="DIR ..."` | draws the datasheet's plots into doc/ from the roots of sign-off run folders (the folders that `signoff sim ... --out DIR` writes) and the column from the build; PLOTS="wake access" draws some of them |
| `make crossings` | runs each block's shortest bench once at the corner crossings, outside CI, and writes the design note Corner crossings |
| `python3 benches/sequencer_bench.py` | the sequencer's self-checking bench around the real-number model in Icarus, the command of the bench sequencer; prints failures and worst_cycles |

`make` netlists the leaf cells into build/ and draws the column into build/layout/. `make benches` writes the generated benches again and `make sequencer` runs the sequencer's flow again and writes its netlist. NUM_CORES sets the flow's threads (default `nproc`).

## Repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells |
| spice/ | hand-written levels: column, array, decoder, isolation, top |
| layout/ | the column's Magic Tcl script |
| rtl/ | sequencer, the script that writes its netlist from the flow, the generated netlist, and the macro's real-number model (design note Real-number model) |
| flow/ | the sequencer's OpenROAD flow: configuration, constraints, run and report scripts, and the reset test |
| benches/ | ngspice decks, most typed out by benches/stimulus.py |
| model/ | read-margin model, its command bench and tests |
| sim/ | studies outside CI |
| signoff/ | sign-off configurations (the macro, and the drawn column), the copies of the locked limits, and the pending list |
| tests/ | tests, with inputs in tests/cases and planted faults in tests/faults |
| doc/ | datasheet, design review, design notes and failure notes |
