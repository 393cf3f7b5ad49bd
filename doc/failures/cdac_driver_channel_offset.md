# Driver devices placed off their rails

## What failed

The second cut of cdac_driver failed LVS with 98 nets against 38. The bit-8 NMOS sat 0.4 um above its place with every terminal on avss, and both bit-6 PMOS had every terminal on vref.

## Cause

Two errors added up. The Magic generator centres a cell on its outline, so a device with only one gate contact has its channel 0.095 um (0.135 um for a dogbone) off the cell origin. And the script halved the diffusion height as `max(w, 0.3) / 2`, which Tcl evaluates as integer division for w = 1 and gives 0.

## Fix

The script reads each generated cell's gate box with `select area nmos` (or pmos) and `select bbox`, and places the cell so that its channel centre lands on the computed height. Every halving divides by 2.0.
