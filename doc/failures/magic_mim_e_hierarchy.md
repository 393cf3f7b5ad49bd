# Magic's MIM.e on every unit of the drawn array

## What failed

Magic's full DRC of cdac reported 4760 errors "MiM cap spacing to unrelated metal6 < 0.6um (MIM.e)", four on each of the 1190 units, while the KLayout deck of signoff found none.

## Cause

The top-plate straps are painted in the top cell and cross the MIM edge of the kit's cap_cmim cell, 0.2 um outside its MIM contact. Magic's MIM.e rule grows only the metal6 that touches a MIM contact in the same cell, so a strap in the parent counts as unrelated metal. The same strap drawn in the unit's own cell is clean.

## Fix

Check the array flat. Read the GDS after `gds flatglob *`, which gives 0 errors in the full rule set, MIM.i included. The layout is unchanged.

`magic::gencell` in batch (`-dnull`) builds the unit cell but places no instance, so the script renames the generated cell and places it with `getcell`.

## Runs

build/array/magic_drc.tcl on build/layout/cdac.gds, hierarchical and flat. The layout with wide straps and its own ring dummies gives 0 errors flat as well (build/array2/magic_drc_final.tcl).
