# Via1 drawn at cut size gave no cut

## What failed

With the devices in place, cdac_driver still failed LVS: every input and output port lacked its gates and drains, and the GDS held no Via1 shape at all.

## Cause

The script painted v1 as a 0.19 um square, the size of the cut. Magic's Via1 output is `squares-grid 5 190 220`, a 5 nm border round each 190 nm cut, so a contact area under 0.2 um holds no cut and is written as nothing.

## Fix

Contacts are painted 0.2 um square, and Magic cuts a 0.19 um via inside, as layout/cdac.tcl already did for Via3 and Via4.
