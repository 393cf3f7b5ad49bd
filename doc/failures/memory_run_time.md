# Memory bench over its time budget

## What failed

The first memory deck ran 12 conversions (two a slot) with `tran 1n` and took 9 min 49 s of one core at slow_cold, against a couple of minutes.

## Cause

ngspice limits the largest time step to TSTEP when TMAX is not given, so `tran 1n` forces at least one point per nanosecond through 60 us on a netlist of about 1100 nodes. Two conversions a slot doubled the length for no gain, because only the conversion before each boundary shapes the charge that the blanking sample sees.

## Fix

One conversion a slot (30 us) and `tran 20n`, which lets the step grow between edges. The run now takes about 1.6 min at slow_cold and prints 0.0128 mV instead of 0.0175 mV, both far under 0.78 mV. The tracking-step deck with the same change reads tau 78 ns instead of 80 ns.

## Runs

`memory` at slow_cold before and after, `tracking_tau` at slow_cold before and after.
