# sar_ctrl synthesis left unmapped flip-flops

## What failed

A first Yosys script (`synth`, `dfflibmap`, `abc` against the typical sg13g2_stdcell Liberty) left `$_DFFE_PN0P_`, `$_DFF_PN1_` and `$_DFFE_PN1P_` cells unmapped. After they were mapped, `check -assert` reported 37 outputs with no driver.

## Cause

The library has one asynchronous-reset flip-flop type (`sg13g2_dfrbpq_1`, reset to 0) and neither an enable flip-flop nor a set flip-flop. `track`, `cmp_clk` and the idle count reset to 1 and most registers hold with an enable. `check` knew nothing of the cells' pin directions without the Liberty read as a library.

## Fix

`dfflegalize -cell $_DFF_PN0_ 01` before `dfflibmap` turns enables into multiplexers and resets to 1 into inverted flip-flops, and `read_liberty -lib` comes first. The script then maps to 162 cells (43 `sg13g2_dfrbpq_1`) with no latch.
