# Control-language traps met in the characterization decks

## What failed

- A scratch deck wrote a vector named `e` with wrdata and got one row.
- The held errors came back rounded, for example -9E-05 V exactly.
- `meas tran swing_read find v(outp,outn)` stopped the offset deck with "no such vector".

## Cause

- `e` is a built-in constant of ngspice, so the name meant 2.718 and not the vector.
- `echo $&name` prints six significant digits. This is enough for a difference but not for a plate voltage, and an offset search near -0.25 V would have lost 1 uV at each end of a 20 uV bracket.
- meas reads a vector, not a node pair. Note also that `vector(4)` starts as 0, 1, 2, 3 and not as zeros.

## Fix

- No vector takes a one-letter name.
- The held deck echoes its errors and drifts in microvolts. The offset search prints each pass with `print`, which follows numdgt (10 digits), and the program reads those lines in order.
- The differential output is formed with `let` before the measure.
