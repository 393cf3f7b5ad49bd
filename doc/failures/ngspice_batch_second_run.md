# A deck with an analysis in .control ran twice

## What failed

The first co-simulation demonstration (build/logic/cosim_demo.sp at tt) took 403 s. The log held two sets of measurements and two "Total analysis time" lines (181 s, then 400 s).

## Cause

In batch mode, which is how signoff runs a deck, ngspice executes the `.control` block first and then runs the analysis again after it. The deck held both a `.tran` line and `run` in `.control`. Without the `.tran` line, a `tran` inside `.control` still ran twice, and a `wrdata` placed after the `.tran` line alone raised "no such vector", which signoff counts as an error.

## Fix

The analysis is given once, inside `.control`, and the block ends with `quit`. With that, and `tmax` raised from 1 ns to 20 ns, the same demonstration ran in 125 s of analysis.
