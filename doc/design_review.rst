Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
worked concrete cases through it by hand. A second reading of the plan added two
more cases (S1 and S2). Each row gives the failing case, its severity, the fix
carried into the design and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The address went straight from the pins to the predecoder. A controller
       that changes A 0.3 ns after the edge writes into the next row, and a bench
       that walks rows in order hides it.
     - high
     - CE, WE, A and D are held in latches that are transparent while CLK is
       low and close at the rising edge (dubhe_timing, dubhe_write_driver).
     - func and access change every input 0.3 ns after the edge; func reads
       back in a scrambled order.
   * - R2
     - READY and ISO changed on the same edge, so an access accepted at the edge
       where PD rose was cut short by ISO and the last word written was lost.
     - high
     - READY is state 3 AND NOT PD, and dubhe_timing latches READY as ACCEPT
       while CLK is low, so the edge that starts power-down takes no access.
     - func offers a write (first sleep) and a read (second sleep) in the cycle
       where PD rises; the write would overwrite word 3 with ones. The sequencer
       bench offers an access at every edge and fails on one taken while PD is
       high or the macro is not active.
   * - R3
     - On wake the header came on before the footer, and a periphery with random
       latches could pull bitlines into VSSA or write a random row.
     - high
     - Wake is footer on, header on, ISO off. WLEN, WEN, SAE and PCH_B pass
       always-on AND gates held by ISO, the WL has an always-on clamp, and the
       timing latches are reset while ISO is high.
     - wake starts the timing and write-driver latches as a pending write by
       .ic, reports the VSSA peak and reads every word back. The sequencer
       bench fails on any step out of this order, and the planted fault
       sequencer_header_before_footer shows that it does.
   * - R4
     - A single lv diode clamp settles near 0.26 V at ff and 70 C and the array
       leaks well above budget; longer lv NMOS leak more.
     - high
     - Two diode-connected lv NMOS in series; lengths from a leakage sweep; the
       budget rebuilt from the measured settled point.
     - retention prints VSSA, VDDP, the pin currents and the current of each
       path of the budget from the devices themselves; the sweep and the
       per-path currents are in the retention operating point note.
   * - R5
     - Sleep settles on leakage time constants, so a bench with CLK running
       either overruns or measures an unsettled state.
     - medium
     - A sleeping bench stops CLK in state 0, holds, restarts CLK two cycles
       before PD falls and gives no figure unless VSSA and VDDP are within 5 mV
       of their settled values (see S1).
     - func, wake, retention and hold_sleep; tests/cases holds a hold cut short
       that must fail the check.
   * - R6
     - A synchronised RST_N release pushed READY past 100 ns after release.
     - medium
     - RST_N resets the Gray-coded ladder asynchronously and is released without
       a synchroniser.
     - startup releases RST_N 100 ps after an edge at every corner.
   * - R7
     - The NMOS clamp tracks the pull-down threshold while the array current
       follows the pull-ups, so VSSA sits highest at sf, where no hold row is set.
     - medium
     - The clamp voltage is checked at sf and fs as well as ss and ff.
     - hold_sleep run at sf and fs outside CI; figures in the retention
       operating point note.
   * - R8
     - The wake estimate assumed PD changing just before an edge; it comes from
       flip-flops on CLK and so changes just after one.
     - low
     - The budget counts the full extra cycle.
     - wake launches PD 100 ps after an edge. Swept outside CI at ss
       (`signoff sim signoff/dubhe.toml wake --corner ss --at pd_offset=...`),
       the wake time is 83.9, 79.0, 74.0 and 64.3 ns with PD 0.1, 5, 10 and
       19.7 ns after the edge, so just after the edge is the worst case.
   * - S1
     - A 1 mV/us slope test passes at once at ss and 0 C, where VSSA rises by
       0.4 V over milliseconds, so sleeping benches would measure an
       unsettled macro.
     - high
     - The settle check extrapolates each node to its settled value from three
       samples and needs it within 5 mV; a node still moving linearly fails.
     - func, wake, retention and hold_sleep print the result, judged by the
       project's rows settled_before_first_wake, settled_before_second_wake,
       settled_before_wake, settled_before_retention and
       settled_before_hold_margin; tests/cases holds a hold cut short that
       must fail the check.
   * - S2
     - A read turns on 16 cells at once and the footer's drop raises VSSA,
       which the isolated-cell read margin leaves out.
     - medium
     - The footer is 40 um, sized for the drop as well as its leakage, and the
       margin model and read_margin take VSSA as a parameter. The worst row-read
       peak over the corners is 19.1 mV (ff) by `make -C sim/leakage read-bump`
       and 17.1 mV (ff) in the access bench of the CI run on commit a7cafef, so
       read_margin and its aged form run with VSSA at 25 mV.
     - access reports the VSSA peak of a 16-column read at every corner,
       judged against 25 mV by the project's row read_vssa_peak;
       read_margin and read_margin_aged run at 25 mV.

Review of the landed macro
--------------------------

The schematic macro, with every row that had a bench met, was then read as a
designer would, and one reviewer read the plan for the drawn column and the
model against the specification. L1 to L8 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A rule script of the project's own for LU.b and the wide-metal spacing
       rules would repeat what the sign-off's DRC already runs (the kit's main
       and maximal decks).
     - medium
     - No rule check of the project's own; its pending row is gone.
     - The sign-off's DRC of the column and its leaves in signoff/dubhe_column.toml.
   * - L2
     - VDDP fell from 1.08 V to 0.80 V at each read at ss through the 9 um
       header, 26 % of the supply.
     - medium
     - Header 18 um and 15 pF of MOS decoupling on VDDP (1000 um2 of lv NMOS
       gate). The access bench read 6.8 % at ss, 8.1 % at ff and 7.4 % at tt on
       the schematic column; the header's extra off current raises retention
       from 48.7 nA to 53.5 nA at ff. Widening alone (27 um) left 16.7 % at ss.
     - access prints vddp_droop_pct at every corner, judged by the project's
       row vddp_read_droop (at most 10 %).
   * - L3
     - CI took 53 minutes on 8 cores and 400 CPU-minutes; a 2-core machine
       would overrun CI's 120 minutes.
     - high
     - The settle rows run only at the corners of the rows they guard. KLU
       was measured on func at tt (23.3 minutes against 26.3 with the default
       solver, run side by side, same bits) and then dropped, because it
       stopped access at sf, 1.08 V and 70 C, where the default solver goes
       on (design note Corner crossings); access at sf, run again alone
       with the 0.5 ns grid, took 562 s with KLU against 669 s without, with
       the same access time. The time-step grid through every clocked cycle,
       added when the extracted macro stopped after long steps, is gone: the
       stops came from the bench's 1 ohm and 100 pF supply at the pins, and
       with ideal supplies access at its hardest crossing runs without it.
       What stays is a 0.5 ns grid to 40 ns after each sequencer step, where
       func at tt still stopped while VDDP charged. Through every cycle, 0.2
       ns made CI overrun its 120 minutes, 0.5 ns left func at about 90
       minutes a corner, and 1 ns or a smooth step limit stopped func (failure
       note Long steps on the extracted macro). The 30-minute target is
       missed: the extracted column multiplies the cost of each time point,
       and eight runs at once each run about twice as slowly as one alone.
       column_rw and sense_offset now limit their steps to 2 ns and 50 ps
       (34 % and 45 % shorter). func at tt ran to its end with the grid in
       4024 s, and the whole sign-off is estimated at about 900 minutes of
       one core, about 225 minutes on this machine (design note Bench run
       times, Budget). The budget was then rewritten from measurements, with
       KLU back in every bench (B1).
     - doc/run_times.md, generated from the final CI run, with the figures
       against the targets.
   * - L4
     - The extracted column is flat, so the benches' .ic lines and probes two
       levels down would stop the run or be lost.
     - high
     - benches/stimulus.py writes the flat names below xdut.xarray.xcolN once
       signoff/dubhe.toml gives the column a layout; retention's paths come
       from the pins and the power switch.
     - tests/test_bench_nodes.py walks every named node and device of the
       generated benches through the extracted netlist, and checks that a
       hierarchical name fails there.
   * - L5
     - The two example faults escape or cannot be judged.
     - medium
     - Each fault is run against its row before it is entered. The WEN
       isolation bypass escapes (the timing latches are reset by ISO), and the
       layout examples give no figure because the sign-off extracts only a
       matching layout; the discharge device gated by FTR is entered and fails
       read_current at 150.3 uA.
     - The fault entries in signoff/dubhe.toml; the design note Planted
       faults; the layout fault stays in signoff/pending.
   * - L6
     - The passives crossing did nothing: the macro has no kit resistor or MIM
       capacitor in its signal path.
     - medium
     - The crossings scale the estimated output wire loads through the deck
       parameter load_scale, 30 % heavy at ff and 30 % light at ss.
     - `make crossings`, results in the design note Corner crossings.
   * - L7
     - VDDP decoupling slows VDDP's collapse in sleep past the settle check at
       ss.
     - high
     - An always-on NMOS (0.3 um by 0.13 um) from VDDP to VSS, gated by HDR_B,
       holds VDDP at 0 whenever the header is off. Its crowbar at the header's
       turn-on peaks at 0.15 uA (0.06 fC) at ss, because VDDP rises only after
       the device has turned off.
     - wake prints crowbar_peak_ua and crowbar_charge_fc and settles at ss;
       retention counts the header with VDDP at 0.
   * - L8
     - The model's floor check compared the flag with the floor it was given,
       and the floor is the end of the margin model's range, not a measured
       failure.
     - medium
     - The real-number model computes its flag from its own SystemVerilog port
       of margin.py's predict, with margin_model's coefficients, thresholds and
       sigmas from its parameter file, and flags below the end of equation 8's
       range as supply_floor does. margin_model also simulates the corner's
       400 cells at the floor and at 0.8 VDD. The reference's model missed at
       the floor (sigma 24.6 % off at tt, 82.0 % at fs), so equation 8 takes
       a smooth overdrive and k and a1 to a5 are fitted at a ladder of
       supplies; the floor does not move. `signoff sim signoff/dubhe.toml
       margin_model --corner CORNER` at all five corners, 2026-12-26, commit
       7f836e0: mean minus 4 sigma at the floor at least 80.5 mV (ff), model
       errors at most 1.13 % (mean) and 18.53 % (sigma, ss) at the floor and
       0.65 % and 6.00 % at 0.8 VDD (design note Read-margin model away from
       the corner's supply).
     - tests/test_model.py, 2 mV either side of supply_floor where the floor is
       the end of the range and where it is a zero of the margin. The model
       bench prints floor_misses: 0 of 10 supply points at tt (`signoff sim
       signoff/dubhe.toml model --corner tt`, 2026-12-26, commit c828120);
       the other corners have not run. The
       project's rows margin_floor_safe, margin_model_floor_mean,
       margin_model_floor_sigma, margin_model_low_mean and
       margin_model_low_sigma; model/test_margin_model.py for the knee and
       the ladder.

Review of the bench-time decision
---------------------------------

The sign-off of the drawn column and the model could not end within CI's 120
minutes, so the bench budget was rewritten from measurements and reviewed
again. B1 to B5 are the reviewer's findings; B6 comes from the waveforms of a
func run at ss that stopped.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - func was budgeted at 25 minutes a corner for a sequence that is already
       about 87 cycles, the faults were left out, and CI came to about 113
       minutes.
     - high
     - KLU and ngspice's default truncation tolerance for every bench; the
       access bench runs the model, so the model's transistor read and the
       access row's are one simulation; every fault is aimed at a row with one
       corner or at a sequencer command; the configurations run one after the
       other, each with every core.
     - doc/run_times.md, from the final CI run, with func at tt alone and its
       rusage; CI's wall time in the same note.
   * - B2
     - wake at ss stopped with the flow's sequencer netlist, and func at ss had
       never ended on it, so a binding row met before gave no value.
     - high
     - Mended, not listed: the write-data latches are reset by ISO_B and the
       switch and isolation signals have drivers of their own (B6), and func
       and wake hold the truncation error to trtol 3 in their own decks.
     - wake and func at ss in CI; failure note Wake at ss stops with the
       flow's sequencer netlist.
   * - B3
     - On 2 cores func's five runs take three waves and CI about 180 minutes.
     - high
     - Recorded; the rows and corners stay as locked. CI prints the core count
       first.
     - .ci/run's first line.
   * - B4
     - column_rw with lumped loads holds VDDP and VSSA up where sixteen
       columns would pull them down, and loads read from the extracted netlist
       alone miss the access gates on each wordline.
     - medium
     - The fifteen other columns are kit MIM capacitors on each shared net,
       sized from the extracted wire plus the device capacitance of an
       operating point at every corner; the supply stress of sixteen columns
       is judged on the whole extracted macro by func, access and read_power.
     - column_rw at every corner (design note Column loads); access's
       vddp_read_droop and read_vssa_peak rows.
   * - B5
     - No time-out matched the budget: every func run would time out at the
       default, and a hung run could outlast CI.
     - medium
     - patience 1; func's minutes 90 and every other bench about twice its
       run under load.
     - The [[bench]] entries of signoff/dubhe.toml and
       signoff/dubhe_column.toml.
   * - B6
     - func at ss with the flow's sequencer netlist stopped where the sixteen
       write-data latches, their reset tied to VDDP, came out of reset together
       as the header turned on; ISO came from the flow's buf_1 port buffer.
     - high
     - The write driver's latch takes its reset from the column's new ISO_B
       port, low while ISO is high (a pulled reset, not a release through
       balance), driven from the sequencer's output on VDDC; ISO, ISO_B, HDR_B
       and FTR come through sg13g2_buf_8, inv_2, buf_4 and buf_8 on VDDC.
     - func and wake at ss with the flow's netlist; the column's DRC and LVS
       with the new port.

Review of the landed sign-off
-----------------------------

A clean-clone CI run of the landed sign-off was read with the pending list, both
configurations, the planted faults and their notes, and the wake and retention
runs' logs and waveforms at ss and ff. D3, a lever on the whole macro's sleep
current rather than a miss, is taken up with the sleep-current work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The pending row for the layout fault said that the sign-off cannot plant
       one, since a slip that changes connectivity gives no figure. A fault may
       name any check, and the column's configuration has an lvs check.
     - medium
     - The layout fault layout_reset_via_missing (one via2 of the write-data
       latch's reset stack left out, so RESET_B floats under the ISO_B line) is
       entered in signoff/dubhe_column.toml with build "make layout" and fails
       "lvs"; the pending row is gone.
     - The fault entry in signoff/dubhe_column.toml in CI; design note Planted
       faults.
   * - D2
     - The model's wake time and retention current were not computed in CI,
       because the decks that measured their parameters slept the whole macro.
     - high
     - Block decks of a few seconds each in the access bench (model/sleep_decks.py):
       DC sweeps of one bitcell, one column's bitline paths and the power switch
       against VSSA, from which the model solves the sleep VSSA; the charge on
       VSSA and VDDP from the extracted column and the periphery's netlists; the
       footer and header settling into that charge; the VDDC cells asleep. Each
       term is compared with the bench of the same run (design review C3): VSSA
       within 20 mV and the retention current within 15 % of the retention
       bench at ff, the footer's and header's settling within 20 % of the wake
       bench's at ss.
     - The model's rows and the goals model_sleep_vssa_error_mv,
       model_retention_error_pct, model_always_on_error_pct,
       model_footer_error_pct and model_header_error_pct in CI.
   * - D4
     - The datasheet's characteristics and its own runs predated the write-data
       latches' reset by ISO_B and the switch drivers, and the access plot had
       not been redrawn.
     - medium
     - The datasheet's characteristics, results and plots are taken again from
       the final CI run's folders, each figure with its run named.
     - The datasheet's Runs table.
   * - D5
     - The wake crossing at sf started after every other row and ran alone for
       its last 14 minutes, and func was half of all the work with its
       time-step grid.
     - medium
     - func and wake run without the grid (every corner ran through, failure
       note Wake at ss stops with the flow's sequencer netlist). Runs start in
       the order of the rows that need them, the locked file's first (found by a
       trial configuration of three short benches), so the crossing rows open
       the project's own rows. They still start after every locked row's runs,
       since the project cannot move a locked row.
     - doc/run_times.md from the CI run of fb7d716: func 38.8 minutes at most
       against 57.7, the crossings last for 7 minutes, CI 66.2 minutes.
   * - D6
     - make sim on a fresh clone netlisted the leaves and stopped, since the
       target depended on the netlists and not on the drawn column that the
       configuration names.
     - medium
     - make sim builds the netlists and the layout before its run; the README
       gives its run time.
     - make sim on a fresh clone with an empty HOME (README, Commands).
   * - D7
     - read_power let its steps grow to a clock period, so its average lost
       charge after each edge: 32.88 against 40.19 uA.
     - medium
     - Largest step 0.5 ns.
     - Goal read_current_step_error_pct against read_power_fine_step, the step
       halved.

Review of the sleep-current plan
--------------------------------

The plan for the whole macro's sleep current (VDD plus VDDC within 120 nA at ff,
1.32 V, 70 C) was reviewed the same way before the design work, by hand
calculation on the kit's off currents and the landed netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - In sleep ISO sits at VDDC, and every lv NMOS that it holds on draws gate
       current (4.39 nA/um2 at ff, 70 C) through the ISO driver's pull-up: the
       sixteen sense-amplifier clears, 32 input pull-downs, 16 wordline clamps
       and the timing block's inverter, about 15 nA, with no budget line.
     - high
     - The wordline clamps and the new isolation clamps are sg13_hv NMOS, and
       the timing block takes ISO_B from the switch driver instead of
       inverting ISO. Not done for the sense amplifier: its latch cleared by
       ISO_B (sg13g2_nand3_1) with thick-oxide input pull-downs was drawn and
       signed off as a column, but func at sf then stopped in the first wake,
       so the landed sense amplifier stays, with about 4.7 nA of gate current
       through ISO at ff (design note Sense amplifier cleared by ISO_B).
     - The retention bench's group i_iso_output_na at ff: 6.03 nA on the landed
       circuits, 4.67 nA now, and 0.06 nA with the redesigned sense
       amplifier (doc/sleep_current.md names the runs).
   * - C2
     - The sequencer's line could not be met: two flip-flops, seven gates and
       six buf_1 port buffers give about 61 nA, and the flow added a buf_4
       clock tree for two sinks.
     - high
     - The stock flow with DONT_BUFFER_PORTS = 1, CTS_BUF_LIST = sg13g2_buf_1
       and sg13g2_nor2_2 and sg13g2_or2_2 not used: 12 cells of drive 1, setup
       and hold slack 11.540 and 0.180 ns, no route violation, reset test
       passed (make flow and make sequencer-reset, 2026-12-27).
     - The retention bench's sequencer group at ff, from the flow's netlist as
       simulated: 108.88 nA on the landed circuits, 55.00 nA now (doc/sleep_current.md names the runs).
   * - C3
     - A 15 % comparison of the model's wake time and retention current with
       the benches can't catch a wrong sleep term.
     - medium
     - The model is compared term by term, as landed; its always-on term now
       comes from a block deck of the new VDDC cells (sequencer and switch
       driver) and is compared with the retention bench's VDDC current
       (row sleep_current_vddc, goal model_always_on_error_pct).
     - Project rows and goals on figures of the same CI run.
   * - C4
     - The nets that move from VDDC to VDDP (SAE_I, the Q pins, PCH_B, WLEN_I,
       about 0.57 pF) draw about 0.76 pC a read from VDDP's decoupling while
       the sense amplifiers resolve, where the droop row had 1.54 points left
       at ff.
     - medium
     - VDDP's decoupling grows from 1000 to 1600 um2 of lv NMOS gate (about 15
       to 24 pF), beside the thick-oxide header of 120 um.
     - vddp_read_droop at every corner: 7.45 % at ff, the worst, in the CI
       attempt of 6ce26d8 (8.46 % on the landed circuits); the fs crossing at
       1.32 V, 70 C was not run.
   * - C5
     - The plan's example of a circuit fault, the WEN isolation gate bypassed,
       escapes: the timing latches and now the clamp hold WEN low through the
       whole VDDP ramp.
     - low
     - Not entered. The new parts get their own fault: a thick-oxide device of
       the switch driver typed as thin oxide (switch_driver_thin_oxide), and
       the footer fault that no longer applied to the thick-oxide footer is
       replaced by the footer typed as thin oxide (footer_thin_oxide).
     - The fault entries, each shown failing its row at one corner before it
       was entered (design note Planted faults).
