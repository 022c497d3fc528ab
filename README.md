# dubhe-retain

dubhe-retain is a 16-word by 16-bit SRAM hard macro on IHP SG13G2, built from sg13_lv transistors, that keeps a power-management chip's trim and sequencer state through sleep. In power-down an always-on sequencer isolates the macro, opens the PMOS header so that the periphery supply VDDP collapses, and opens the NMOS footer so that two diode-connected NMOS in series raise the array source VSSA. Wake retraces the same steps: footer on, header on, isolation off. Accesses are single-edge at up to 50 MHz.

The leaf cells are xschem schematics in xschem/. Everything above them is hand-written SPICE in spice/. The sequencer is SystemVerilog in rtl/, synthesised onto the kit's standard cells and written out as a SPICE netlist. The read-margin model is Python in model/.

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
| Read access, wordline rise to Q | at most 4 ns | 2.645 ns | ss | schematic | met on the schematic; the row asks for the extracted column, which is not drawn yet |
| Bitline split at sense enable | at least 60 mV | 1026 mV | sf | schematic | met |
| Read margin, mean minus 4 sigma (2 samples of 200 cells) | at least 40 mV | 280.3 mV | fs | schematic | met |
| Read margin with one pull-up aged by 50 mV (stretch) | above 0 mV | 278.3 mV | fs | schematic | met |
| Hold margin in sleep, mean minus 3 sigma (30 samples) | at least 50 mV | 209.9 mV | ss | schematic | met |
| Retention current | at most 120 nA | 48.66 nA | ff | schematic | met |
| Retention current (stretch) | at most 80 nA | 48.66 nA | ff | schematic | met |
| Sequencer and isolation current on VDDC (reported) | none | 176.3 nA | ff | schematic | reported |
| Wake request to first valid read | at most 100 ns | 83.91 ns | ss | schematic | met |
| Supply current, continuous reads at 10 MHz | at most 50 uA | 32.91 uA | tt | schematic | met |
| Sense-amplifier offset sigma (30 samples) | at most 12 mV | 4.50 mV | ff | schematic | met on the schematic; the row asks for the extracted layout |
| Reset release to READY after a supply ramp | at most 100 ns | 61.69 ns | ss | schematic | met |
| Margin model mean against a 400-cell population | at most 10 % | 0.34 % | sf | model against schematic | met |
| Margin model sigma against a 400-cell population | at most 20 % | 3.83 % | fs | model against schematic | met |
| Real-number model's access time and floor flag | | | | | not built, pending |
| Sequencer bench, cycles, reset test, flow slack and routing | | | | | not built, pending |

Every figure except retention comes from the CI run: `signoff run signoff/dubhe.toml` in .ci/run on a clean clone of commit a7cafef, 2026-12-25. That run's retention bench stopped on a waveform line that named an unsaved vector, so the retention figures come from `signoff sim signoff/dubhe.toml retention --corner ff`, 2026-12-25, on the bench as committed after a7cafef; the bench's figures are unchanged by that fix.

The project's configuration adds rows of its own for two cases of the second review of the plan (the project's design review, S1 and S2):

| Own row | Limit | Worst figure | At | Status |
|---|---|---:|---|---|
| VSSA peak during a read of all 16 columns, the VSSA at which read_margin runs | at most 25 mV | 17.1 mV | ff | met |
| Sleep settled before each wake in func, before wake, before the retention measurement and before the hold margin | flag 1 | 1 | every run | met |

These figures were printed by the same CI run, before the rows were added to the configuration; the retention bench's flag comes from its run at ff named above. The CI run on commit 148d6b7 judged all six rows met, with the same worst figures.

The datasheet in doc/ describes operation and the sleep operating point, and the design note Bench run times gives each bench's run time.

## Commands

The tools come with the machine image: ngspice, xschem, Yosys with read_slang and the IHP SG13G2 kit under PDK_ROOT. The project also needs `signoff`, its sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. Python needs numpy, scipy, matplotlib and pytest.

| Command | What it does |
|---|---|
| `make sim` | netlists the leaves and runs the typical function bench, `signoff sim signoff/dubhe.toml func --corner tt` |
| `make check` | the tests: rebuilds and compares the generated files, runs the model's tests, prints signoff/pending and runs `signoff run signoff/dubhe.toml` whole |

`make` netlists the leaf cells into build/. `make benches` writes the generated benches again and `make sequencer` synthesises the sequencer again.

## Repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells |
| spice/ | hand-written levels: column, array, wire loads, decoder, isolation, top |
| rtl/ | sequencer and its synthesis script and generated netlist |
| benches/ | ngspice decks, most typed out by benches/stimulus.py |
| model/ | read-margin model, its command bench and tests |
| sim/ | studies outside CI |
| signoff/ | sign-off configuration, the copy of the locked limits, and the pending list |
| tests/ | tests, with inputs in tests/cases |
| doc/ | datasheet, design review, design notes and failure notes |
