# Full-converter run too slow with the step control of the offset search

## What failed

The offset search showed that the default charge tolerance (10 fC) lets comparator decisions below about 1.5 mV follow the solver's step. The four-slot inputs sit at code centres, so the last decisions see residues near 0.78 mV. We tried the same remedy on slots4 at tt, and none of the three tries finished inside the bench's 15 minutes of one core, against about 5 minutes with the default tolerance:

- `.option chgtol=1e-16`, as in the offset search
- `.option chgtol=1e-15`, which resolves the offset search to 0.19 mV at tt
- a bench node whose PWL forces a time point every 0.25 ns through the 15 ns after each falling clock edge

## Cause

The array's 1024 capacitors each add a node, and every DAC edge already costs many short steps across them. A tighter tolerance or forced time points at 80 strobes more than triple the run.

## Fix

Open. slots4 keeps the default tolerance and stands on the pending list. The codes it reads agree with the gain error that the top-plate bench predicts from Cp/Ctot at each corner (961 to 962 or 963, 67 to 65 or 66, 602 and 381 unchanged), which a decision that followed numerical error would not do reliably. A cheaper step control, such as a tolerance tightened on the comparator's own nodes only, is the next thing to try.

## With the start state defined

The three tries above most likely timed out in the operating point, not in the transient: with the fallback start gone (see slots4_operating_point), the tight tolerance runs through. `make slots4_tolerance` runs slots4 with both tolerances (TOLERANCE_CORNER=tt by default, each at 1.2 V and at the 1.08 V of the crossing row).

| run | array | comparator | default tolerance | chgtol = 1e-16 |
|---|---|---|---|---|
| tt | schematic | first cut | 963, 65, 602, 381 in 153 s | 963, 65, 602, 381 in 294 s |
| tt, slow_hot, slow_cold, fast_hot at 1.08 V | extracted | kept | 964, 64, 603, 380 (tt); 963, 65, 603, 380 (slow corners); 964, 64, 603, 380 (fast_hot at 1.08 V), the CI run | the same codes at each |
| fast_hot | extracted | first cut | | 964, 64, 603, 380 |
| fast_hot | extracted | kept | 964, 64, 603, 380 | stops at 4.27 us, timestep too small |

With the kept comparator (thick-oxide tail) the tight tolerance stops at fast_hot, 1.32 V, with "timestep too small" at the comparator's tail node or at the dvdd source, and 1e-15 stops there too. The tail is a high-impedance node in reset, set only by the leakage of the tail switch and its keeper. The first-cut comparator runs the same corner with the tight tolerance, and the kept one runs every other point with it.

## Result

slots4 keeps the default tolerance in CI, because the tight one does not finish at fast_hot with the kept comparator. Wherever both tolerances ran, they read the same four codes, including fast_hot with the default tolerance against the first-cut comparator with the tight one, so we have no case where the default tolerance moved a kept code. The entry slots4_step_control stays in signoff/pending with this result until the tail node runs at the tight tolerance.

## Without the terminating unit

With the terminating unit out of the array (comparator and gate still on their schematics), `signoff sim` of a copy of slots4 with `.option chgtol=1e-16` at fast_hot ran to its end and read 963, 65, 603, 380, the codes of the default tolerance at 1.2 V and at 1.08 V. The stop at the tail no longer appears there, so the item left the pending list. The floating tail itself stays open as comparator_tail_reset. The tight tolerance was not run again with every leaf drawn, and CI keeps the default tolerance.
