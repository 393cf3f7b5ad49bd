# Vectors lost between analyses in ron_sweep

## What failed

The first ron_sweep deck stopped with `RHS "ron_max / 1k" invalid` at every corner.

## Cause

Each analysis opens a new plot. The .dc vectors were out of scope once the .ac run for Ctot had made its own plot current.

## Fix

The .ac run comes first and its result is kept in a string variable (`set ctot_farad = $&ctot`), which survives the change of plot. The injection deck keeps its per-code results the same way.

## Runs

`ron_sweep` at all four corners, first version.
