# Noise estimate refused the comparator with the narrow input device

## What failed

With the planted sizing slip of tests/faults/comparator_sizing.patch (input PMOS M1 at 0.22 um instead of 2.2 um) the whole characterization at tt failed in its last run: "input pair gm differs: 1.473e-05 and 3.815e-05 S in the transient". The offsets of that comparator had been measured by then, but no parameter file was written, so the model could not have caught the fault.

## Cause

The noise estimate went through check_point of benches/comparator_noise.py, which refuses a pair whose two gm differ by more than 1%. That guards the design's bench against a latched held point. A comparator with the slip cannot balance its pair at any input.

## Fix

The characterization still calls check_point first. If it refuses, each device is checked alone by check_point on a copy of the point whose other device is replaced by this one, so the held gm must still match the transient gm within 5% and the device must be in saturation. The noise is then referred to the mean gm, which is the transconductance of a differential input, and the ratio of the two gm is printed (noise_gm_ratio). Under mismatch the input sits at the sample's offset. The two gm then differ by 0.06% at seed 1, where check_point passes, and by 1.1% at seed 2, where the check of each device alone takes over.

With the slip the characterization at tt now completes. It reads offsets of -192.6, -253.6, -271.1 and -281.9 mV at 0.6, 0.4, 0.3 and 0.2 V common mode, a noise of 0.40 mV with a gm ratio of 2.59, and a decision delay of 40.6 ns (26.2 ns without the slip).
