# Offset search stopped in its first nanoseconds at one seed

## What failed

In the clean-clone CI run of aeb6cc3, offset_cm at seed 1 stopped with "Timestep too small" at 5.7 ns, at the bench's clock buffer (xclkbuf.net1), so the offset drift budget was printed as not measured. A rerun of the same deck here stopped at the same point, in pass 6 of the search at 0.2 V common mode (-2.25 mV input).

## Cause

The operating point solves the SR latch at its metastable point, as in the decision bench. Nothing is driven in the first nanoseconds, and the latch's regeneration from that point, coupled back through the comparator's outputs and its clock buffer onto the bench's clock, left the solver no step at this seed and input.

## Fix

The deck sets the latch's start state with `.ic v(xsr.qt)=0 v(xsr.qb)={vdd}`, as the offset bench does. The search reads q after the strobe, so the start state does not enter the result. The rerun of seed 1 completed every pass: the offsets at 0.6, 0.4 and 0.3 V were unchanged (-2.414, -2.367 and -2.352 mV), and 0.2 V gave -2.336 mV where the stopped pass had sent the search to -2.242 mV.
