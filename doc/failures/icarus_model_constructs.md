# Icarus 13 constructs the real-number model had to avoid

## What failed

The first compile of `model/sar_core_model.sv` in Icarus 13 stopped on four constructs, and a run stopped with `%cmp/u operand width mismatch` while reading the parameter file.

## Cause

Icarus 13 does not support variables with an explicit automatic lifetime inside `always` blocks, subroutine ports with unpacked dimensions, output arguments of functions, or a `case` on a `string` (it compares the string with each literal at the wrong width).

## Fix

The tables are module arrays indexed by a constant, the charge sharing is a task that leaves its result in module variables, the keys of the parameter file are matched with an `if` chain, and a decision that is cut short by the next comparator reset is a `fork ... join_any` with `disable fork`. Both Icarus and Verilator compile the model as it stands.

A second difference showed when the two simulators were compared on the same tone: 11 of 256 kept codes differed by one LSB. The mixer and the tracking step both moved at the same instants, and the order of the two decided whether an interval was integrated with the old input or the new one. The core now closes the interval with the old value whenever the input changes, and both simulators give the same 256 codes.
