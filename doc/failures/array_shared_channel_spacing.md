# Spacing errors after the edge columns shared their channels

## What failed

KLayout's deck found 48 M5.b errors (0.21 um) beside column 0 and column 15 of each side and 4 TM1.b errors (1.64 um) at the two exits.

## Cause

- A unit of column 0 that borrows the bit-7 track had its Metal5 tab running to the track's Via4, which sat at column 1's side of the channel. The tab then ended 0.16 um from column 1's plate.
- The top-row strap was 1.68 um tall and the exit's TopVia2 1.9 um, so the via stuck out 0.11 um below the strap. Between the 3.46 um straps of the centroid columns that left a TopMetal1 notch of 1.62 um.

## Fix

- Every unit now puts its Via4 at 2.51 um from its own centre, 0.81 um from its own MIM and 0.89 um from the neighbour's. The single-column tracks lie in the channel's middle and are 0.4 um wide, so they reach the Via4s of both sides.
- The top-row strap is 1.9 um tall.

KLayout's deck and Magic's full rules (flat) then found no errors.
