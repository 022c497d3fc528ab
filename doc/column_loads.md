# Column loads

The column's own row, column_extracted_function in signoff/dubhe_column.toml, is judged by the bench column_rw: one extracted column, written 0 and then 1 in each of its 16 cells and read back, 32 bits. It simulates that column alone. The other fifteen columns of the array are their capacitance on each net that they share with it, drawn in the deck as kit MIM capacitors (cap_cmim) from the net to VSS. Such loads draw no current of their own, so the supply stress of sixteen columns switching together is judged on the whole macro by func, access and read_power.

## The bench

benches/column_rw.py types out benches/column_rw.sp (`make benches`). The column is instanced once, by the port order of spice/dubhe_column.sp, as xdut.

| Net | Driven by | Load of the other fifteen columns |
|---|---|---|
| WL[0] to WL[15] | PWL through sg13g2_buf_2, one per row | MIM, 36.5 to 37.8 fF |
| PCH_B | PWL through sg13g2_buf_8 | MIM, 41.5 fF |
| WEN | PWL through sg13g2_buf_4 | MIM, 74.0 fF |
| SAE | PWL through sg13g2_buf_4 | MIM, 160.5 fF |
| CLK (WCLK) | sg13g2_or2_2 of CLK (sg13g2_buf_4) and WEN | MIM, 46.9 fF |
| ISO | sg13g2_buf_2, held low | MIM, 157.4 fF |
| ISO_B | sg13g2_inv_2, held high | MIM, 50.3 fF |
| VDDP | the macro's power switch, header on | MIM, 1236.7 fF, beside the switch's own decoupling |
| VSSA | the macro's power switch, footer on | MIM, 1029.9 fF |
| D | PWL through sg13g2_buf_2 and sg13g2_dlygate4sd1_1 | none: each column has its own |
| Q | the column | sg13g2_inv_1 and 5 fF |
| VDD | {vdd} through 1 ohm, 100 pF | none |

The drivers have the macro's strengths: PCH_B comes through a buf_8 and WEN and SAE through a buf_4 in the isolation block, and a wordline through the row driver's output stage of 2 um P and 1 um N, which a buf_2 (2.24 um and 1.48 um) stands in for. The write clock is the macro's gate, an or2_2 of the pin's CLK and WEN, as spice/dubhe_retain.sp has it in the working tree of 2026-12-26. The edges within a cycle are those of the macro's timing block at tt (PCH_B off 0.4 ns after CLK rises, wordline on at 0.9 ns, SAE on at 1.7 ns, a read's wordline off at 2.2 ns, and the rest off 0.6 ns after CLK falls), at 50 MHz. Two idle cycles let the supplies settle, then sixteen writes of 0, sixteen reads in a scrambled order, sixteen writes of 1, sixteen reads and one idle cycle: 66 cycles after 40 ns of start, 1.36 us in all. Q is sampled 15 ns after each read's CLK edge against half of VDD.

## The load values

Each load is fifteen times one column's capacitance on the net. One column's capacitance was measured by sim/column_loads/measure.py on build/extracted/dubhe_column.spice (working tree of 2026-12-26, with the port ISO_B), and its printed table was typed into benches/column_rw.py:

- wire: the sum of the extracted capacitors on the net, to ground and to every other net;
- devices: ngspice, the extracted column without its capacitors at an operating point, a 1 V AC source at 1 MHz on the net alone and every other port held, C = -Im(I) / (2 pi f). A control net is measured at both of its levels with every other net idle (precharge on, everything else off, ISO low and ISO_B high; ISO and ISO_B are always set opposite), and the larger is kept; VDDP is measured at VDD and VSSA at 0. Each cell holds 1, the sense latch its cleared state and the write latch 0, with one node of each latch pinned through 1 MH, which is a short at DC and negligible at 1 MHz, since an operating point otherwise settled some latches at their balance point;
- total: the same measurement with the capacitors kept. This is the load. On VDDP and VSSA it exceeds wire plus devices by about 11 fF, the capacitance of inner nodes that follow the supply through a transistor that is on (the sense amplifier's precharged outputs, the cells' low sides).

Each figure is the largest of the five locked corners; the corners differ by under 3% except WEN, whose device capacitance is 3.4 fF at sf against 2.4 to 2.7 fF elsewhere.

| Net | Wire (fF) | Devices (fF) | Total (fF) | Largest at | Load, 15 columns (fF) | MIM side (um) |
|---|---:|---:|---:|---|---:|---:|
| WL[0] | 2.057 | 0.349 | 2.445 | fs | 36.7 | 4.89 |
| WL[1] to WL[14] | 2.132 to 2.133 | 0.349 | 2.520 to 2.521 | fs | 37.8 | 4.97 |
| WL[15] | 2.049 | 0.349 | 2.437 | fs | 36.5 | 4.88 |
| PCH_B | 1.213 | 1.559 | 2.772 | ff | 41.5 | 5.21 |
| SAE | 4.196 | 6.434 | 10.696 | ff | 160.5 | 10.29 |
| WEN | 1.311 | 3.425 | 4.931 | sf | 74.0 | 6.97 |
| CLK | 1.411 | 1.715 | 3.126 | ff | 46.9 | 5.54 |
| ISO | 5.265 | 5.220 | 10.486 | ff | 157.4 | 10.19 |
| ISO_B | 1.454 | 1.899 | 3.352 | ff | 50.3 | 5.74 |
| VDDP | 14.758 | 56.761 | 82.432 | sf | 1236.7 | 28.66 |
| VSSA | 22.409 | 34.755 | 68.683 | ff | 1029.9 | 26.15 |

ISO_B, the write-data latches' reset that the column gained in the working tree of 2026-12-26, is shared by all sixteen columns and is loaded like ISO. A wordline's device capacitance is that of the column's two access gates, so the fifteen other columns put 30 access gates on it. The measurement took 6 minutes on one thread (`python3 sim/column_loads/measure.py`, 2026-12-26), writing its decks and logs under build/column_loads.

Each MIM capacitor is square, sized at the kit's typical 1.5 fF/um2 of plate and 0.04 fF/um of edge (cmim_core) on a 10 nm grid; an AC run of the kit's model gave 37.85 fF at 4.97 um and 1236.68 fF at 28.66 um, as sized. The sign-off's header includes the kit's capacitor library at the cap corner of each locked corner (cap_typ at tt, cap_wcs at ss, cap_bcs at ff), so at ss the loads' plate capacitance is 10% heavier and at ff 10% lighter, as a wire's would be. The kit's cap_cmim has two terminals and no element to the substrate, so a capacitor on VSSA, as on any other net, is simply a capacitor from that net to VSS, and no net needed another kind of load.

tests/test_column_loads.py checks the measurement's reading of a netlist and a log (known answers; garbled, missing and mid-rail inputs fail), the MIM sizing, that the bench instances every port of the extracted column in order and loads every shared net, and that the typed wire capacitance is within 5% of the present extraction: a layout change that moves it further fails the test until the loads are measured again.

## Run times

`signoff sim signoff/dubhe_column.toml column_rw --corner C -j 1`, working tree of 2026-12-26, two runs at a time, with other work on the machine (load average 9 to 11 on 8 cores). The time is ngspice's total analysis time (`rusage time`).

| Corner | bits_correct | Run time (s) | Time points | Iterations | Lowest VDDP (mV) |
|---|---:|---:|---:|---:|---:|
| tt | 32 | 85.0 | 9796 | 35330 | 1193.9 |
| ss | 32 | 98.5 | 9553 | 34494 | 1074.9 |
| ff | 32 | 88.1 | 9811 | 34863 | 1312.3 |
| sf | 32 | 73.1 | 9501 | 33734 | 1074.8 |
| fs | 32 | 97.4 | 9153 | 32862 | 1074.5 |

The deck holds 380 MOS devices (the column 177, the bench's kit cells 197, the power switch 6), against about 3,100 when sixteen extracted columns were simulated, which took 20 to 34 minutes a corner. The bench's [[bench]] entry sets `minutes = 5`, about twice the longest run under load rounded up to the floor of 5, with `patience = 1`.
