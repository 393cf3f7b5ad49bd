# Converter offset search too slow for CI at first

## What failed

The first run of the offset bench (two sample_tg, cdac, cdac_driver, comparator and sr_latch, two mismatch samples) took more than 100 s for the first of eleven search passes, which projects to hours for the 30 samples of the offset row.

## Cause

Two settings of the deck. The transient step of 0.5 ns also capped the internal step over the 833 ns of tracking, in which nothing moves, and each pass used `alterparam` with `reset`, which reparses the 1024 array capacitors and the model libraries.

## Fix

The step was raised to 5 ns (the level of cmp is read 190 ns after the strobe, so no edge is timed), and the input sources are changed with `alter` in place. A nominal pass now takes 14 s and a mismatch sample of eleven passes about 2.3 minutes of one core, so 30 samples cost about 70 core-minutes at tt. This is still above the share that the CI budget leaves for an offset search, so the pass count or the sample count has to be settled with the integrator. Note also that `signoff sim --samples 1` is refused (0, or 2 or more).
