# Routed netlist's SDF not read for names from generate blocks

## What failed

With the bit gates in a `for` generate block, the flow's activity run stopped with `SDF ERROR: Cannot find bit_gates[0] in scope sar_ctrl_activity_tb.dut`. It happened twice: first with the flatten separator at its default, and again with `SYNTH_HIER_SEPARATOR = _` and a generate block inside the bit module (`Cannot find bits[0]_bit_gates[0]`).

## Cause

The SDF names a cell by its flattened instance name, escaped, and Icarus splits an SDF instance path at every dot, escaped or not. Yosys joins hierarchy levels with `.` by default, and slang names a generate scope and the instance in it with `.` whatever the separator, so a cell such as `\bit_gates[0].gate_bit.latch_and` cannot be found. Names with brackets but no dot, such as the flip-flops', were always read.

## Fix

The flow sets SYNTH_HIER_SEPARATOR to `_`, and sar_ctrl has no generate block: each bit is a module with its own gate (rtl/decision_bit.sv), instantiated as an array (`decision_bit bits[8:0]`). The routed netlist then holds names such as `bits[3]_gate_latch_and`, which the activity and reset runs read with no error.
