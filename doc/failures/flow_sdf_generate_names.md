# Routed netlist's SDF not read for names from generate blocks

## What failed

With the bit gates in a `for` generate block, the flow's activity run stopped with `SDF ERROR: Cannot find bit_gates[0] in scope sar_ctrl_activity_tb.dut`.

## Cause

Yosys flattens hierarchy with `.` between levels, and slang names generate scopes with `.` too, so an instance became `\bit_gates[0].gate_bit.latch_and`. The SDF writes it as `bit_gates\[0\]\.gate_bit\.latch_and`, and Icarus splits an SDF instance path at every dot, escaped or not. Names with brackets but no dot, such as the flip-flops, were always read.

## Fix

The flow sets SYNTH_HIER_SEPARATOR to `_`, and the grouped decision bits are a module instantiated as an array (rtl/decision_bit.sv) instead of a generate block. The routed netlist then holds names such as `bits[0]_gate_latch_and`, which the activity and reset runs read.
