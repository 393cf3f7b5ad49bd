# Drawn comparator offset from uneven coupling of ip and in

## What failed

The first LVS-clean layout gave a systematic offset of -0.26 mV at tt on the extracted netlist, against 0.0002 mV for the schematic. The row's limit is 0.39 mV, and a symmetric layout should give well under 0.1 mV.

## Cause

Averaging each extracted coupling with its mirror (ip with in, outp with outn) in a copy of the netlist brought the offset to 0.0002 mV, so the wiring capacitance alone caused it. The couplings between the integrating nodes and the outputs weighed most, because the outputs rise together during integration and inject into ip and in unequally. Three features of the layout were uneven:

- an avdd track ran beside the ip track but not the in track, and in ran beside outn
- the tracks of a pair had mirrored spans, but the ABBA straps of a net are symmetric about themselves, not mirrors of the other net's, so the ip track crossed two outp straps while the in track crossed one outn strap
- with the taps facing the centre line, the ip tap of M3 faced the outp drain of M4, with nothing in the mirror position

## Fix

- Each pair of nets runs side by side between two tracks of one supply.
- Both tracks of a pair span the same width about the centre line, so each crosses every strap of the channel.
- A strap of one net of a pair runs on to the farther track of the pair, so mirrored devices carry straps of equal length.
- M3 turns its drain inwards, so its ip tap faces the dummy.

| step | offset at tt (mV) |
|---|---|
| first cut | -0.26 |
| pairs between supply tracks, equal strap lengths | -0.25 |
| tracks of a pair to equal widths | -0.15 |
| trunks moved in to the rows | -0.13 |
| M3 drain inwards | -0.004 |
| tracks 0.2 um wide at 0.7 um pitch (comparator_wiring_load.md) | -0.11 |

The last step traded the near-zero figure for a third less load on ip, in and the outputs. Averaging couplings again shows that the rest comes mostly from the capacitance of ip and in to the supplies, which differ by about 0.05 fF. The row reads 0.04 to 0.18 mV over the four corners.
