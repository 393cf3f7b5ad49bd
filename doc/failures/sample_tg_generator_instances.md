# Generated transistors placed twice in sample_tg

## What failed

The first build of layout/sample_tg.tcl gave 38 KLayout DRC items (end caps, contacts on gates, NWell enclosure) at places where the script draws no device, and Magic's extraction found transistors with lengths of 15 to 40 nm.

## Cause

In batch, `magic::gencell` places an instance of each new cell in the edit cell at the current box, besides creating the cell. Unlike the cap_cmim cell of the array, every transistor was therefore placed once where the previous one had left the box and once by the script's own `getcell`. The first version also left the last generated cell as the edit cell, so all hand-drawn paint went into MI2's cell.

## Fix

The script generates every transistor in a scratch cell (`tg_scratch`, never written) and then places the named cells in sample_tg from a list, after `select top cell` and `edit`. The GDS then holds one instance of each, and Magic's extraction gives the eleven devices of the schematic (two fingers of MN and of MP).

## Also met

- A short between two ports made `ext2spice` stop at "Ports ... are electrically shorted" and wait for input, so the make rule never ended. Batch runs of Magic in build/work_sample_tg/ read stdin from /dev/null.
- Magic writes nBuLay under every n-well that holds a tap. The PMOS well on in and the MI2 well on avdd were therefore moved 1.5 um from the isolbox (NBL.b), and the body tap inside the box keeps 0.39 um from the ring (nmosi.c), not the 0.24 um of NW.f.
