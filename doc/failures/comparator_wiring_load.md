# Drawn comparator too slow at slow_cold from its wiring load

## What failed

With the symmetric wiring of comparator_offset_wiring.md, the offset bench at slow_cold could not resolve 3 of its 14 decisions 190 ns after the strobe. The outputs were only 0.55 to 0.6 V apart by then, against 0.8 V for the schematic, because the extraction added 21.9 fF to ip and to in and 30 fF to each output. The schematic has none of this load, and its 127 ns decision at slow_cold was sized against 46 fF of integrating capacitance.

## Cause

The pair tracks ran on Metal3 0.3 um wide at 0.55 um pitch, so most of the load was coupling to the neighbouring tracks (ip to in alone was 6.2 fF). The first trunks sat outside the latch PMOS row at 12 to 13 um from the centre line, which made every pair track 26 um long before they were moved in to 8 to 9 um.

## Fix

The tracks are now 0.2 um wide at 0.7 um pitch, with the Metal4 trunks kept at 0.3 um. The load on ip and in fell to 14.8 fF and on each output to 18.9 fF, and every decision at slow_cold now resolves with the outputs 0.6 to 0.68 V apart 190 ns after the strobe. The block grew from 32.8 um x 27.0 um to 32.8 um x 30.4 um. The converter's decision_time row judges the remaining cost on this layout.
