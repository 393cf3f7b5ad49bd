# Keeper of the drawn comparator failed the latch-up rule

## What failed

The first drawing of the 30 um keeper MK in layout/comparator.tcl passed LVS but failed KLayout's DRC with one LU.a error (P+ active inside NWell more than 20 um from an nSD tie) on the left half of MK.

## Cause

MK was placed in a well of its own, across the whole cell, with the usual tap beside its source at the right end. LU.a grows each tie inside its own well only, so the drain end, 31 um from that tap, was not covered. The ties of MT and the buffer PMOS a few um above it did not count, because their well was separate.

## Fix

MK's well is joined to the tail row's well through a strip of NWell under the channel between the two rows, from MT's tap to the buffer PMOS. MT's tap and the buffer taps now reach every part of MK within 20 um, so MK needs no tap of its own. Dropping it also kept the cell 0.8 um narrower.
