# Magic's gencell loses the edit cell in batch

## What failed

The first cdac_driver script generated all nine device cells into the top cell and then placed them. Magic stopped placing with "The edit cell is already a descendant of nmos_1, which means that you're trying to create a circular structure", painted nothing in the top cell and wrote a GDS of loose devices.

## Cause

Under `magic -dnull`, `magic::gencell` builds its first cell without placing it, but places an instance of every later cell in the loaded cell and leaves the new cell as the edit cell. The top cell then held device instances, and the next generated cell became a parent of it.

## Fix

Each device is generated in a scratch cell of its own (`load scratch_NAME` before `gencell`), renamed, and placed with `getcell` once the top cell is loaded and made the edit cell with `select top cell` and `edit`. The scratch cells are not part of the top cell's hierarchy, so `gds write` leaves them out. layout/sr_latch.tcl does the same.
