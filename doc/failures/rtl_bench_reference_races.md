# Logic bench's reference sequence ran ahead of the logic

## What failed

The first run of the extended rtl_bench reported 5171 mode failures from the first conversion on: the reference expected track to fall one edge before the logic did.

## Cause

Two faults of the bench. The reference shifted its synchronizer copy with an array pattern, `sync_en = '{en, sync_en[0]}`, which Icarus assigns element by element, so the second stage took the new value of the first and the copy had one stage. Later, the standby sweep set ant_count at the very edge where both the logic and the reference read it, so the two read different values.

## Fix

The copy shifts its two stages one statement at a time, second stage first, and every input of the sweep changes 100 ns after a rising edge. The bench then ran with no failure, and each planted logic fault still failed it.
