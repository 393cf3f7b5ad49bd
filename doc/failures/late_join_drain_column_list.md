# Drain columns of late_join lost their PMOS half

## What failed

The first extraction of layout/late_join.tcl did not match: 29 nets in the layout against 22 in the schematic. The drain of every PMOS whose net also had an NMOS drain (track_m, track_d, join and both top_x) was a net of its own.

## Cause

The script kept each drain column as a list of net and via height pairs, and read the heights with `dict values`. Both entries of a column carry the same net, and a dict keeps only the last value of a repeated key, so every column ran from the NMOS via alone and never reached the PMOS via.

## Fix

The heights are read with `lmap {name y} ...`, which keeps every pair. LVS then matched.
