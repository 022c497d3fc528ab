# Input edges lost after a long sleep hold

## Failure

After a hold of 20 ms, the PWL sources of the first generated benches showed two corners at the same printed time, so the restarted clock and the PD fall had zero-width edges at the wrong time.

## Cause

benches/stimulus.py printed times as e-notation with four decimals. At 20 ms that resolves only 1 us, and edges 100 ps apart collapsed.

## Fix

Every time in the generated decks is printed in ns with four decimals (0.1 ps resolution), and the swept PD and RST_N edges are written as expressions of their base time and a parameter.
