# Kit generator cannot draw the small late capacitors

## What failed

A probe of `magic::gencell sg13g2::cap_cmim` for the late weights gave a 2.0 um MIM for w = l = 1.145, with "Capacitor width must be >= 2.00" on stderr. With its limits lowered (`wmin 1.14 lmin 1.14`) it drew a 1.15 um MIM, and the GDS held no Vmim (129/0) at all, so the top plate would be open and the kit deck would flag MIM.h. The 1.575 um MIM came out 1.58 um.

## Cause

The generator clamps w and l to its own 2.0 um minimum, which is not a kit rule (MIM.a is 1.14 um, MIM.f 1.30 um2). It also centres the MIM on the origin, so a half side of 0.5725 or 0.7875 um is rounded to the 5 nm grid. Its contact is inset 0.2 um from the MIM, and Magic writes Vmim as `squares-grid 360 420 840`, so a contact under 1.14 um holds no cut. On the 1.145 um MIM the contact is only 0.745 um.

## Fix

layout/late_join.tcl draws the four MIMs by hand in the top cell, as layout/cdac.tcl draws its ring dummy. Each MIM starts on a grid point, so every side is exactly the schematic's, and the contact is inset 0.2 um, or more to keep it within the 1.64 um TopMetal1 strap. The 1.145 um MIM is contact throughout, which leaves one 0.42 um cut with 0.36 um of MIM round it (MIM.d). LVS matches the four sizes, and the kit deck finds no error.
