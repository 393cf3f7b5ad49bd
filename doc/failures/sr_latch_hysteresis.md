# SR latch state shifts the comparator threshold

## What failed

A sweep of the input in 0.1 mV steps through the offset of the nominal comparator at tt and 0.2 V common mode gave decisions of 0, 1, 0, 1 between -0.2 mV and +0.2 mV. The binary search of offset_cm assumes a monotonic decision, so each of its four offsets could land anywhere in that band.

## Cause

The first SR latch took the comparator outputs straight onto two NOR gates. A NOR input loads its driver more while its output is high and is pulled down (Miller effect on its NMOS), so the two comparator outputs saw different loads depending on the state that the last decision left. Preset with cmp low, the threshold was -0.25 mV, and preset with cmp high, +0.25 mV. offset_cm starts each pass from the operating point, which leaves the latch metastable, so the state that a pass began with followed numerical noise. In the converter the same effect is a hysteresis of about 0.3 LSB that depends on the previous decision.

## Fix

Each latch input now passes an inverter first, and the latch is a NAND pair on the inverted inputs. Both inverters rest in the same state during reset whatever the latch holds, so the comparator sees the same load on both outputs until it has decided. The threshold moves by less than 10 uV between the two preset states. The ports, the polarity of q and the dummy inverter on qt are unchanged, and offset.sp's preset (qt low, qb high) still means cmp low.
