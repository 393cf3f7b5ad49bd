# Bit clock gates switched on every toggle of the counter

## What failed

In the first cut with one clock gate per decision bit below three group gates, the nine bit gates drew 0.46 uW together, about twice the estimate. The gates of bits 8, 7, 3, 2 and 1 took 0.056 to 0.062 uW each, those of bits 6, 5 and 0 only 0.028 to 0.030 uW.

## Cause

Each bit's enable was read from one or two counter bits, because it only matters at the edges that its group's gate passes. But a bit gate's latch is transparent whenever the group clock is low, which is most of the time, so every toggle of its enable switched the latch. The expensive gates read cycle[0], which toggles six times a conversion in the Gray code. The cheap ones read bits that toggle twice.

## Fix

Each enable is now an exact decode of its cycle, so it toggles twice a conversion. The nine bit gates then took 0.30 uW together (attempt 6 of doc/logic_power.md, which also regrouped the bits).
