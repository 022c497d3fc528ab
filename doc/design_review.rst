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
       where PD rises; the write would overwrite word 3 with ones.
   * - R3
     - On wake the header came on before the footer, and a periphery with random
       latches could pull bitlines into VSSA or write a random row.
     - high
     - Wake is footer on, header on, ISO off. WLEN, WEN, SAE and PCH_B pass
       always-on AND gates held by ISO, the WL has an always-on clamp, and the
       timing latches are reset while ISO is high.
     - wake starts the timing and write-driver latches as a pending write by
       .ic, reports the VSSA peak and reads every word back.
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
