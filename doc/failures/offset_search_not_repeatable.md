# Converter offset search does not repeat near its threshold

## What failed

With nominal devices at tt, three versions of the offset search gave -1.62 mV (eleven passes over +/-25 mV, reset per pass), -4.06 mV (eight passes over +/-16 mV, sources altered in place) and +1.31 mV (eight passes over +/-16 mV, reset per pass). The first pass of the first and the last search applied the same input (0 V differential) from a reset and got opposite decisions. The comparator alone (decision and offset_cm benches) resolves its offset to 5 uV and repeats, and decides 0.4 mV correctly after an opposite decision at every corner.

## Cause

Not found yet. A direct check at -3 mV with the SR latch preset to each state gave the same decision, so the latch start state is not the cause. Candidates are a sampled top-plate difference that depends on the time steps around the falling track edge (sample_tg and cdac are in the path only in this bench), and decisions with less than about 1.5 mV of input resolving by numerical noise once the top plates float.

## Fix

Open. The bench keeps a reset per pass, and its figures (2.4 and 4.2 LSB at seeds 1 and 2 in one run, 2.8 LSB at both in another) are not to be trusted until the sampled differential top-plate voltage is printed per pass and shown to equal the applied input.
