# Input-row dummies of the drawn comparator left a device for LVS

## What failed

The first extraction of layout/comparator.tcl did not match: netgen counted six sg13_lv_pmos in the layout against five in the schematic, with an extra device from tail to tail whose gate sat on avdd.

## Cause

The dummies at the ends of the input row share the tail well of M1 and M2, so their drain and source were tied to tail, and their gates went to avdd as planned. Netgen drops a dummy only when every terminal is on one net. The two dummies were merged in parallel and kept as a device between tail and avdd. Tying their drain and source to avdd instead would forward-bias them into the tail well, which sits near 0.6 V in reset.

## Fix

The input-row dummies now have every terminal on tail. The gate at tail keeps them off (Vgs = 0), LVS drops them, and they stay in the tail well at the row's pitch. The latch PMOS dummies, which have wells of their own, stay on avdd, and the NMOS dummies on avss.
