# Search variables lost across reset in ngspice control loops

## What failed

The first decision run at slow_cold stopped with `vector offset is not available` after the offset search. The search itself ran, but the result was gone when the decision transient needed it.

## Cause

A vector made with `let` belongs to the plot that is current at that moment. Each `reset` and `tran` of the search makes a new plot current, so `lo`, `hi` and the result were left behind in older plots. A second trap followed: `let const.offset = ...` does not create a vector in the const plot, it only assigns to one that already exists there, and `$&const.offset` then fails.

## Fix

Every vector that has to outlive a pass is created once after `setplot const` and is afterwards written as `const.NAME`. The decision, offset_cm and offset decks use this pattern. The rerun at slow_cold printed decision_ns = 85.4 with no errors.
