# Comparator offset drift against common mode above its budget

## What failed

offset_cm at tt over mismatch seeds 1 to 10 gives a sigma of os(0.2 V) - os(0.6 V) of 0.465 mV against the 0.39 mV (0.25 LSB) budget of the architecture. The drifts per seed, in mV, are -0.06, 0.13, -0.52, 0.48, 0.02, 0.48, 0.39, 0.91, -0.25 and -0.52. The offset itself has a sigma of 2.4 mV at 0.6 V common mode.

## Cause

The tail is a long switch, not a current source, so the pair current grows by several times from 0.6 V to 0.2 V common mode and gm/Id of the pair falls with it. Both the current-factor mismatch of the pair and the latch mismatch divided by the integration gain (gm/Id times the integration swing) then change with common mode. The first cut sized the latch devices (1 um / 0.5 um) and the pair (3 um / 0.35 um) for speed and input capacitance, not for this term.

## Fix

Not fixed in the first cut. The next attempt is to enlarge the latch PMOS and NMOS (their mismatch is divided by the smallest gain at 0.2 V), then the pair length, while keeping decision_ns at slow_cold under 150 ns (85 ns now) and noise_mv at fast_hot under 0.45 mV (0.34 mV now). Each attempt is checked with offset_cm at tt over the same ten seeds.
