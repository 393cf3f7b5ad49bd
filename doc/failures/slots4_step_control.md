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

## Settled

The three tries above most likely timed out in the operating point, not in the transient: with the fallback start gone (see slots4_operating_point), the tight tolerance runs through. `make slots4_tolerance` runs slots4 at tt with both tolerances, each at 1.2 V and at the 1.08 V of the crossing row. On the schematic with estimated wire loads it read the same codes with both, 963, 65, 602 and 381, in 153 s with the default tolerance and 294 s with chgtol = 1e-16 (both runs of a tolerance side by side on a loaded machine). slots4 now sets `.option chgtol=1e-16` in its own deck, so CI runs it with the tight tolerance and the other benches keep theirs.
