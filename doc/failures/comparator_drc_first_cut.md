# First drawn comparator failed DRC on implant and Metal2 area

## What failed

KLayout's deck found five pSD.k errors (pSD area under 0.25 um2) in the reset row and eight M2.d errors (Metal2 area under 0.144 um2) at the dummy gates of the first cut of layout/comparator.tcl. Magic's own checks had passed.

## Cause

The substrate taps beside the 0.3 um reset devices were drawn as tall as the device (0.36 um square), and the pSD that Magic writes round such a tap stays under 0.25 um2. The kit generator puts a Via1 and a small Metal2 landing on every gate, and the dummies, whose gates are tied on Metal1, had nothing on that landing.

## Fix

Every tap is now at least 0.72 um tall, and each dummy gate landing is grown to 0.5 um by 0.4 um of Metal2.
