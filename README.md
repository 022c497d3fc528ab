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

RESULTS_TABLE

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
