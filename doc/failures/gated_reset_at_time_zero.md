# Gated registers missed the reset in co-simulation

## What failed

The first slots4 run at tt with the gated logic gave code_error_lsb = 1024 and one tag and one sequence error. The enables read 0000 from reset until 8.0 us, so antenna 0's first dwell had no enable, and antenna 3 never gave a kept code in the run.

## Cause

Verilator starts every variable at 0, and rst_n is low from time zero, so the synchronized reset never falls and no `negedge` event reaches the registers. Before the clock gates, every register saw the free clock's first edge while in reset and took its reset value there. The ring's gate only opens at the kept c3 edge, so the ring kept Verilator's 0 until then. The kit's flip-flops reset on the level of RESET_B, so silicon and the routed netlist were not affected.

## Fix

Every gate's enable also holds while the synchronized reset is low, so every register sees clock edges during reset. It costs no power in use. The rerun of slots4 at tt gave code_error_lsb = 0 with no tag or sequence error.
