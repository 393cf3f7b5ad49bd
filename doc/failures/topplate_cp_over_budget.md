# Top-plate parasitic above the Cp/Ctot budget

## What failed

The top-plate capacitance bench (`topplate_cap`) printed Cp/Ctot of 0.58% a side at fast_hot with the 2.8 um unit and a 4.5/0.25 um sampling gate, against the budget of 0.33% at every corner. After moving the unit to 3.2 um it still prints 0.34% (slow_cold) to 0.44% (fast_hot).

## Cause

The sampling gate gives 22 to 26 fF of the 30 to 33 fF. Most of it is the two half-size dummies, which are in inversion while holding (about 9 fF each at 0.6 V, channel plus both junctions on the top plate). The gate width is set by the tracking flatness budget, so its Cp grows with Ctot and its share of Cp/Ctot is about 0.3% whatever the unit size. Only the comparator input and wires (7 to 8 fF) shrink in ratio when the unit grows.

## Fix so far

- Unit moved from 2.8 um to 3.2 um, the largest that keeps the flatness within 30 ns at slow_cold (27.6 ns). Cp/Ctot fell from 0.58% to 0.44% at fast_hot.
- Still open. The next candidates are an NMOS body tied to the input in an isolated p-well (the sweep in build/frontend showed 1.5 times the mid-rail conductance at slow_cold, so about 30% less gate width) and drawing the dummies in the main device's top-plate diffusion so they add no junction of their own.

## Runs

`signoff sim build/frontend/probe.toml topplate_cap --corner fast_hot`, before and after the unit change.
