# Converter offset search too slow for CI at first

## What failed

The first run of the offset bench (two sample_tg, cdac, cdac_driver, comparator and sr_latch, two mismatch samples at tt) spent more than 100 s on the first of eleven search passes, which projects to hours for the 30 samples of the offset row.

## Cause

The transient step of 0.5 ns also capped the internal step over the 833 ns of tracking, in which nothing moves. Each pass also reloads the 1024 array capacitors and the models through `alterparam` and `reset`.

## Fix

The step was raised to 5 ns, because the level of cmp is read 190 ns after the strobe and no edge is timed, and the search was cut to eight passes over +/-16 mV (0.125 mV). A nominal sample now takes about 3.5 minutes of one core at tt, so 30 samples cost about 100 core-minutes. That is still above the share of the CI budget that an offset search was given, and must be settled at integration. Changing the sources with `alter` instead of `reset` was tried and dropped (see offset_search_not_repeatable). Note also that `signoff sim --samples 1` is refused (0, or 2 or more).

## Settled

The search now solves its operating point with track high, samples 10 ns into the run and reads cmp 49 ns after the strobe, with the charge tolerance tightened as described in offset_search_not_repeatable. A sample takes about 45 s of one core at tt, so the 30 samples of the offset row cost about 23 core-minutes.
