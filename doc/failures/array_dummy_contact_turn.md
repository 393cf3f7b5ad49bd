# Ring dummies turned the wrong way

## What failed

The first build with the ring's own dummy cell failed LVS: 68 cap_cmim top plates of the layout were on nets of their own, all in the top and bottom rows of the ring.

## Cause

The dummy cell has its MIM contact at its +x edge, and the script turned it with `getcell cdac_dummy 90` for the top row and 270 for the bottom row. Magic turns a cell clockwise, so 90 put the contact on the side facing the array, and the TopMetal1 tab that runs outwards to the TopVia1 missed it.

## Fix

The bottom row takes 90 and the top row 270. LVS then matched with all ring top plates on avss, and Cp,gnd fell from 35.2 to 32.6 fF a side.
