# First connected late_join failed DRC on a via end and a TopMetal1 notch

## What failed

KLayout's deck found M2.c1 (Metal2 endcap enclosure of Via1) at the hold device's late_x via on each side, and TM1.b (TopMetal1 space or notch under 1.64 um) beside the late_x spur of each side.

## Cause

The Metal2 bar from the hold device to the join gate's late column ended at the centre of the hold device's via. The MIM contact of bit 7 (1.85 um) was taller than the 1.64 um strap, so its TopMetal1 stood 0.105 um out of the strap on both sides, 1.395 um from the spur.

## Fix

The bar runs 0.15 um past the via. No MIM contact is taller than the strap: the inset grows to (MIM - 1.64) / 2 where the MIM is larger, which leaves bit 8 and bit 7 a 1.64 um contact with one Vmim cut each. The deck then found no error.
