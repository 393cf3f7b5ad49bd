# Gate-level runs read only part of the routed block's SDF

## What failed

The first activity run of the routed netlist printed a few hundred `SDF ERROR` lines and still exited 0 with the right codes. Most of the netlist then ran with zero delays, which would have left its power to the ordering of zero-delay events in the clock tree.

## Cause

Icarus's SDF reader refuses several constructs that OpenSTA's `write_sdf` writes:

- `INTERCONNECT` entries, unless the netlist is compiled with `-ginterconnect`
- `min::max` triples without a typical value, in the header and in every delay unless `-include_typ` is given
- the empty `DELAY` block of the top cell
- `COND` paths with `==` expressions

After a number of errors it stops reading the file.

## Fix

`flow/checks.tcl` writes the SDF with `-include_typ`, and `flow/icarus_sdf.py` makes the copy for Icarus without the header triples, the empty top cell, the interconnect entries (a few ps on this block) and the conditional paths, so every cell keeps its unconditional paths. Both gate-level runs now fail when their log holds `SDF ERROR`. With the full SDF, track falls 0.68 ns and cmp_clk 0.33 ns after the clock edge at typical, and the power estimate moved from 9.80 to 10.04 uW.
