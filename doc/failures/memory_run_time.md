# Memory bench over its time budget

## What failed

The first memory deck ran 12 conversions (two a slot) with `tran 1n` and took 9 min 49 s of one core at slow_cold, against a couple of minutes.

## Cause

ngspice limits the largest time step to TSTEP when TMAX is not given, so `tran 1n` forces at least one point per nanosecond through 60 us on a netlist of about 1100 nodes. Two conversions a slot doubled the length for no gain, because only the conversion before each boundary shapes the charge that the blanking sample sees.

## Fix

One conversion a slot (30 us) and `tran 20n`, which lets the step grow between edges. The run now takes 71 s (fast_hot) to 106 s (tt) of one core. At slow_cold it prints 0.0128 mV with `tran 20n` and 0.0175 mV with `tran 1n`. At this level the figure is set by the solver tolerance, and both are about 45 times under 0.78 mV. The tracking-step deck with the same change reads tau 78 ns instead of 80 ns.

## Runs

`memory` at slow_cold before and after, `tracking_tau` at slow_cold before and after.
