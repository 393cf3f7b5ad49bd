# Activity run could not place the SDF of gates in a generate block

## What failed

The first flow run with the bits' clock gates in a `for` generate block stopped with "the activity run did not read its SDF". Icarus reported `Cannot find bits[0]_bit_gates[0] in scope sar_ctrl_activity_tb.dut` for every gate in the block.

## Cause

Yosys with slang flattens instance levels with `SYNTH_HIER_SEPARATOR` (`_`), but it keeps the dot between a generate scope and the instance in it. The routed netlist therefore named the cell `bits[0]_bit_gates[0].gate_latch_and`, and Icarus reads the dot in an SDF instance path as a level of hierarchy that does not exist.

## Fix

The generate block is gone. decision_bit is now one bit with its own gate, and sar_ctrl instantiates it as an instance array (`decision_bit bits[8:0]`), whose names flatten to `bits[3]_gate_latch_and`. The activity and reset runs then read their SDF with no error.
