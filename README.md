# dubhe-retain

dubhe-retain is a 16-word by 16-bit SRAM hard macro on IHP SG13G2, built from sg13_lv transistors, with sg13_hv transistors in the power switch, the switch driver and the always-on clamps, that keeps a power-management chip's trim and sequencer state through sleep. In power-down an always-on sequencer isolates the macro by clamps, opens the PMOS header so that the periphery supply VDDP collapses, and opens the NMOS footer so that two diode-connected NMOS in series raise the array source VSSA. Wake retraces the same steps: footer on, header on, isolation off. Accesses are single-edge at up to 50 MHz. Asleep, VDD and VDDC together draw under 120 nA at ff, 1.32 V and 70 C: 98.42 nA in the retention bench of the CI attempt of commit 6ce26d8 (doc/sleep_current.md).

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
       │   │ (VDDP, clamps) │ WEN,SAE│ precharge, write driver, sense   │
       │   └──▲─────────┬──┘       │ amplifier                        │── D[15:0]
       │      │ ISO     │ Q[15:0]◄─┤                                  │
       │   ┌──┴───────┐ │          └──────────────┬───────────────────┘
 PD ───┼──►│ sequencer├─┴─► READY                 │ VSSA
 RST_N ┼──►│ + switch ├─ HDR_B, FTR          footer (FTR) and clamp ── VSS
       │   │ driver   │ ISO, ISO_B
       │   │ (VDDC)   │
       │   └──────────┘
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | array, precharge and header source, always on |
| VDDC | supply | sequencer and switch driver, whose ISO output holds the isolation and wordline clamps on; always on, tied to VDD on chip |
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

The sleep-current design now in the tree (isolation by clamps, the switch driver, the lean sequencer and the thick-oxide power switch) passed the CI run that landed it, on a clean clone of commit 60517d4 in 4081 s; that run's folders were not kept. Its sleep figures, VDD plus VDDC 98.42 nA at ff (retention bench in the CI attempt of commit 6ce26d8, 2026-12-27), are in doc/sleep_current.md. The 10 MHz read current below is that of the circuits now in the tree, with the read_power deck's largest time step of 0.5 ns (`signoff sim signoff/dubhe.toml read_power --corner tt` on commit c7845c7, 2026-12-28). The other figures are from the CI run of fb7d716, on the circuits before it, and have not been taken again.

Every figure below but the 10 MHz read current comes from one CI run: .ci/run on a clean clone of commit fb7d716, 2026-12-27, with an empty HOME, which ended with SIGNOFF PASS for signoff/dubhe_column.toml and signoff/dubhe.toml in 66.2 minutes on 8 cores (design note Bench run times). Later commits change documents, one comment line of signoff/dubhe.toml, and how the model and its sleep decks read their input files (commit 92a6938), which left the access bench's figures at ss unchanged in `signoff sim signoff/dubhe.toml access --corner ss` on a clean clone of 92a6938. "Extracted" means the whole macro with its sixteen columns simulated from the drawn column's extracted netlist and the rest from the schematics; "schematic" means the bitcell's schematic alone, or with the power switch for the hold margin.

| Row | Limit | Worst figure | At | Source | Status |
|---|---|---:|---|---|---|
| Function, typical (bits read back) | 512 | 512 | tt | extracted | met |
| Function, every corner (bits read back) | 512 | 512 | all five corners | extracted | met |
| Read access, wordline rise to Q | at most 4 ns | 2.0985 ns | ss | extracted | met |
| Bitline split at sense enable | at least 60 mV | 1010.8 mV | sf | extracted | met |
| Read margin, mean minus 4 sigma (2 samples of 200 cells) | at least 40 mV | 280.34 mV | fs | schematic | met |
| Read margin with one pull-up aged by 50 mV (stretch) | above 0 mV | 278.28 mV | fs | schematic | met |
| Hold margin in sleep, mean minus 3 sigma (30 samples) | at least 50 mV | 209.87 mV | ss | schematic | met |
| Retention current | at most 120 nA | 53.55 nA | ff | extracted | met |
| Retention current (stretch) | at most 80 nA | 53.55 nA | ff | extracted | met |
| Sequencer and isolation current on VDDC (reported) | none | 295.96 nA | ff | extracted | reported |
| Wake request to first valid read | at most 100 ns | 83.23 ns | ss | extracted | met |
| Supply current, VDD plus VDDC, continuous reads at 10 MHz (own run of commit c7845c7) | at most 50 uA | 40.19 uA | tt | extracted | met |
| Sense-amplifier offset sigma (30 samples) | at most 12 mV | 6.88 mV | ff | extracted | met |
| Reset release to READY after a supply ramp | at most 100 ns | 60.84 ns | ss | extracted | met |
| Real-number model's read access against the transistors | at most 15 % | 2.44 % | ss | model against extracted | met |
| Supply points where the model's read-failure flag disagrees with margin.py | 0 | 0 of 10 | every corner | SystemVerilog model against margin.py | met |
| Margin model mean against a 400-cell population | at most 10 % | 0.14 % | ff | model against schematic | met |
| Margin model sigma against a 400-cell population | at most 20 % | 3.58 % | fs | model against schematic | met |
| Sequencer bench failures | 0 | 0 | no corner | RTL in the model, Icarus | met |
| Longest power-down or wake | at most 4 cycles | 3 cycles | no corner | RTL in the model, Icarus | met |
| Sequencer reset test in Icarus (outputs unknown after reset) | at most 0 | 0 | gate-level netlist | flow | met |
| Sequencer setup slack, slow and fast corners, 5% derate | at least 0 ns | 11.333 ns | slow | flow | met |
| Sequencer hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.182 ns | fast | flow | met |
| Sequencer detailed-route violations | at most 0 | 0 | final database | flow | met |
| Extracted column written and read alone (signoff/dubhe_column.toml) | at least 32 bits | 32 | all five corners | extracted | met |

The column's DRC (the kit's decks) has no violation and its LVS matches. The real-number model computes its wake time and retention current at every corner from the access bench's block decks, beside the transistors' figures:

| Figure | Transistors | Model | At |
|---|---:|---:|---|
| Wake request to first valid read | 83.23 ns (wake bench) | 83.28 ns, 81.47 to 83.28 ns over the five corners | ss |
| Retention current at the VDD pin | 53.55 nA (retention bench) | 54.54 nA, 0.117 to 54.54 nA over the five corners | ff |
| Settled sleep VSSA | 412.5 mV (retention bench) | 413.8 mV | ff |
| VDDC current in sleep | 295.96 nA (retention bench) | 297.4 nA | ff |
| Footer turn-on, FTR 50 % to VSSA below 20 mV | 0.171 ns (wake bench) | 0.149 ns | ss |
| Header turn-on, HDR_B 50 % to VDDP within 1 % of final | 15.42 ns (wake bench) | 14.73 ns | ss |

The project's configuration adds rows and goals of its own:

| Own row or goal | Limit | Worst figure | At | Source | Status |
|---|---|---:|---|---|---|
| Sleep settled before each wake in func, before wake, before the retention measurement and before the hold margin | flag 1 | 1 | every run | extracted, schematic for the hold margin | met |
| VSSA peak during a read of all 16 columns, the VSSA at which read_margin runs | at most 25 mV | 16.76 mV | ff | extracted | met |
| Lowest VDDP during the access bench's reads, below VDD | at most 10 % | 8.46 % | ff | extracted | met |
| Bits read back after wake, the periphery started as a pending write | at least 64 | 64 | ss | extracted | met |
| Read margin at the model's supply floor, mean minus 4 sigma (400 cells) | at least 0 mV | 80.51 mV | ff | schematic | met |
| Margin model mean and sigma at the floor | at most 10 % and 20 % | 1.13 % and 18.53 % | fs and ss | model against schematic | met |
| Margin model mean and sigma at 0.8 VDD | at most 10 % and 20 % | 0.65 % and 6.00 % | tt and fs | model against schematic | met |
| Read access at ss, 1.08 V, 70 C, output loads 30 % light | at most 4 ns | 2.1983 ns | ss | extracted | met |
| Wake at sf, 1.08 V, 70 C | at most 100 ns | 82.63 ns | sf | extracted | met |
| Model's sleep VSSA against the retention bench's (goal) | at most 20 mV | 1.27 mV | ff | model against extracted | met |
| Model's retention current against the retention row (goal) | at most 15 % | 1.86 % | ff | model against extracted | met |
| Model's VDDC current against the retention bench's (goal) | at most 15 % | 0.48 % | ff | model against extracted | met |
| Model's footer settling against the wake bench's (goal) | at most 20 % | 12.87 % | ss | model against extracted | met |
| Model's header settling against the wake bench's (goal) | at most 20 % | 4.47 % | ss | model against extracted | met |
| 10 MHz read current with read_power's largest time step halved, against the read-current row (goal; own runs of commits e52d417 and c7845c7) | at most 1 % | 0.091 % | tt | extracted | met |

The five planted faults each failed their check in the same run: the write-data latch's reset via left out of the drawn column (lvs of dubhe_column: "port ISO_B lacks 1 sg13_lv_nmos gate, 1 sg13_lv_pmos gate"), the footer typed ten times too wide (retention 164.67 nA), every column's VSSA joined to VSS (213.16 nA), the VDDP discharge gated by FTR (read current 149.07 uA) and the sequencer's header and footer swapped (12171 failures). signoff/pending is empty.

The datasheet in doc/ describes operation, timing and the sleep operating point, gives the characteristics at the corners with the run behind each figure, and carries plots drawn from sign-off run folders by `make plots`.

## Commands

The tools come with the machine image: ngspice, xschem, Magic, Yosys with read_slang, OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow) with OpenROAD and KLayout, Icarus Verilog 13 and the IHP SG13G2 kit under PDK_ROOT. The project also needs `signoff`, its sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. Python needs numpy, scipy, matplotlib and pytest.

| Command | What it does |
|---|---|
| `make sim` | netlists the leaves, draws the column and runs the typical function bench on the extracted column, `signoff sim signoff/dubhe.toml func --corner tt`: one ngspice run on one core, about 40 minutes (37.9 minutes on a fresh clone of commit 9201b8c with an empty HOME, 2026-12-27, beside seven to ten other simulations on 8 cores), whose last lines give bits_correct and the two settle flags; its deck and log are in build/signoff/dubhe.sim.func/spec/func/tt/ and its table in build/signoff/dubhe.sim.func/spec/table.md |
| `make check` | the tests: rebuilds the netlists and the layout, compares the generated files, runs the tests, prints signoff/pending and runs `signoff run` whole on signoff/dubhe_column.toml and then on signoff/dubhe.toml, each with every core |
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
| model/ | read-margin model, the access bench with the real-number model's block and sleep decks, the floor check, and their tests |
| sim/ | studies outside CI |
| signoff/ | sign-off configurations (the macro, and the drawn column), the copies of the locked limits, and the pending list |
| tests/ | tests, with inputs in tests/cases and planted faults in tests/faults |
| doc/ | datasheet, design review, design notes and failure notes |
