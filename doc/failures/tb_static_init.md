# Logic testbench judged every strobe as c0

## What failed

The first run of `tb/sar_ctrl_tb.sv` in Icarus reported 1019 failures, mostly "cmp_clk 0 in the low half of c0" and dp/dn mask errors in c3 to c11. Icarus warned "Static variable initialization requires explicit lifetime in this context".

## Cause

Variables declared with an initializer inside an `always` block (`int phase = ...`, `logic [8:0] mask = ...`) are static. They are initialized once at time zero, not at each pass through the block.

## Fix

The declarations and the assignments are separate statements. A second, smaller slip in the same run was a race between two `always @(negedge track)` blocks, one sampling the antenna and one checking it. They are now one block. The bench then passed (3164 checks) and failed on each of eight deliberate mutations of `rtl/sar_ctrl.sv` (tag from ant_en at the output edge, bit 0 from the register, no ring reload, valid on every conversion, blanking code loaded, rotation on every conversion, track one cycle late, first conversion kept).
