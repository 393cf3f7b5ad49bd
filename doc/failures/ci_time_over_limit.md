# Clean-clone CI over its 45 minutes

## What failed

The first clean-clone `.ci/run` with the mode benches (commit 4d5de17) passed every check but took 2828 s, over the 45 minutes that CI may take on 8 cores.

## Cause

Two things added up. Each run was about 1.5 times slower than in the earlier CI run of aeb6cc3 (model at slow_cold 489 s against 289 s), so the host was slower that day. And signoff starts the benches in the order of the rows, with the project's own rows after the locked ones, so the new mode benches started last: count_change alone ran for the final 160 s of the spec stage while the other cores stood idle.

## Fix

The project's own rows now put the longest runs first (count_change, memory_one, standby, slots4_ends, overrange, the low-supply four slots, offset_cm), and the standby run stops after its first kept conversion instead of its third (25 us instead of 35 us). The next clean-clone runs took 2257 s (08c548d) and 2076 s (ecb0a24).
