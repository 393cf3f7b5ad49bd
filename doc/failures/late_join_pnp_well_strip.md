# Join PMOS read back as a pnpMPA

## What failed

With the join gate's PMOS in a 1.465 um wide strip of n-well, the layout did not match: netgen found two pnpMPA and two sg13_lv_pmos too few, with an emitter on top_n and on late_p.

## Cause

Magic writes nBuLay under every n-well that holds a tap, and its GDS reader marks as a PNP area any p+ diffusion in a part of the n-well and nBuLay narrower than 2.28 um (ihp-sg13g2-cifin.tech, layer pnp). signoff extracts from the GDS, so the PMOS in the narrow strip came back as the kit's pnpMPA.

## Fix

The strip is 2.6 um wide, grown outwards, where the capacitors already set the cell's width. LVS then matched and the cell's area did not change.
