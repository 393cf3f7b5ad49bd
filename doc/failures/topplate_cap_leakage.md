# Top-plate bench read leakage as capacitance

## What failed

The first antiphase form of topplate_cap printed a gate part of 55.8 fF at fast_hot and 0.2 V, against about 10 fF at every other point, and a negative wire part.

## Cause

It took each capacitance from the magnitude of the AC current. The gate alone, held at 0.2 V with its input at 0.6 V, leaks a few nanosiemens through the off sampling devices at 85 C, which at 10 kHz is as large as its 10 fF of susceptance. In the assembled core the same conductance is lost beside 8 pF, which is why only the gate-alone figure was wrong.

## Fix

Every capacitance is taken from the imaginary part of the current, as the first form of the bench did. The gate part then reads 9.8 fF at fast_hot and 0.2 V, and Cp/Ctot did not move (0.67%).

## Runs

`signoff sim` of topplate_cap at the four corners before and after.
