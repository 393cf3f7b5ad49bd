# Icarus refuses the inside operator

## What failed

The group enables written as `cycle inside {C2, C3, C4}` did not compile in Icarus 13 (`sorry: "inside" expressions not supported yet`).

## Cause

Icarus does not support `inside`, although Yosys with slang and Verilator do.

## Fix

The enables are written as comparisons joined by `||`. The RTL benches compile in Icarus again, and synthesis gives the same logic.
