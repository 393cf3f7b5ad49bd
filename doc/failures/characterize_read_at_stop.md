# Held-error read at the transient's stop time

## What failed

In the CI run of the comparator_sizing fault, two of the 16 model_dnl samples stopped in the characterization: `meas tran held_p find v(xcore.top_p) at=160.0n` failed with "out of interval", so the fault was not counted as caught. The other 14 samples ran, and the nominal runs had not shown it.

## Cause

The held-error deck ran each transient to exactly 160 ns and read the plates at 160 ns, so the read sat on the last point of the run, and in these two runs ngspice placed it outside the interval. The offset search read the comparator output at its stop time the same way.

## Fix

Every transient of the characterization now runs 10 ns past its last read (READ_MARGIN_NS in model/characterize.py).
