# Sampling NMOS body tied to the input clamps the held top plate

## What failed

With the body of the sampling NMOS tied to the input in an isolated p-well (attempt 2 on the top-plate parasitic), a held top plate sampled at 1.0 V and switched down by every P-side bit ended at 0.41 V at fast_hot and 0.30 V at tt, where the present gate ends at 0.21 V. The run is build/gate/hold_droop.sp, variant x2a.

## Cause

In monotonic switching the comparator common mode falls to about 0.2 V, so every top plate ends its conversion near 0.2 V while its input can stay anywhere up to 1.0 V. The n+ diffusion of the NMOS on the top plate then sits up to 0.8 V below its p-well. The junction conducts and holds the plate about 0.6 V below the input, which is a gross error at every input above about 0.8 V. The PMOS well, tied to the input as well, does not suffer the mirror case, because a top plate never rises more than about 0.4 V above its input while holding.

## Fix

The body is switched. MBP and MBT connect it to the input while tracking, and MBN holds it at avss while holding, so the top-plate junction is reverse biased for the whole conversion. With the switched body the same run ends at 0.206 V at fast_hot, as the present gate does. Between 4650 ns and 4780 ns the held plate moves by 0.01 mV, and the 1.7 mV step after the next strobe is common to both plates.
