# Drawn comparator too slow to decide at slow_cold

## What failed

With the comparator drawn and extracted, `decision` at slow_cold read 163 ns for the first decision against its 150 ns row, and two decisions were late, where the schematic gave 127.5 ns.

## Cause

At slow_cold the decision time is almost all integration: the half tail current of about 0.18 uA charges ip and in towards the latch NMOS threshold. The drawn wiring adds about 15 fF to each integrating node (4.5 fF to avdd, 4.3 fF to avss, 3.0 fF to the other integrating node and 2.1 fF to the outputs), a third more than the 46 fF integrating capacitor of the schematic.

## Fix

C1 and C2 go from 5.5 um to 4.6 um square (46 fF to 32.5 fF) in the schematic and in layout/comparator.tcl, so the integrating nodes hold about what the first cut held. `signoff sim signoff/ortolan_slot.toml decision --corner slow_cold` then read 139.3 ns, and comparator_noise at fast_hot 0.364 mV against 0.334 mV with the larger capacitor. The drawn comparator still passes DRC, LVS and its offset row.
