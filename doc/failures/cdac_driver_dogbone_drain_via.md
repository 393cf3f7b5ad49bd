# Too little Metal1 on a narrow drain for its via

## What failed

KLayout's DRC of the first connected cdac_driver gave M1.d (Metal1 area under 0.09 um2), V1.c and V1.c1 on every driver of bits 0 to 6, first on the NMOS drains and, once those were fixed, on the 0.3 um PMOS drains.

## Cause

The generator covers a drain contact with just enough Metal1, 0.26 to 0.3 um by 0.21 um, on a diffusion under 0.5 um wide (the dogbone NMOS of 0.15 and 0.25 um and the 0.3 um PMOS). A Via1 on it cannot have its enclosure, and the Metal1 alone is below the minimum area.

## Fix

On a drain under 0.5 um, the script adds a Metal1 pad 0.3 um wide that grows 0.35 um away from the gate contact, and moves the via 0.1 um into it. The output's Metal2 reaches down to the moved via. The sizes and the LVS match are unchanged.
