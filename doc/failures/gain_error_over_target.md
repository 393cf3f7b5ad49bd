# Gain error above its 0.3% target, designed out by late weights

## What failed

With top-plate sampling an input k LSB from mid-scale reads k (C_samp - 512 Cu) / 512 Cu LSB off, where C_samp is the capacitance of a top plate that is charged to the input at the sampling instant. `topplate_cap` prints that ratio as gain_error_pct. With the extracted array and its terminating unit it read 0.54% (slow_cold) to 0.67% (fast_hot), and inputs near the ends of the range read 3 to 4 LSB off (R4-1).

## Where C_samp sits

`topplate_cap` at 0.6 V on the top plates, comparator in reset, from the CI run with every leaf drawn and extracted (the gate by the project's own extraction, see sample_tg_isolbox_signoff.md).

| part (fF, one side) | tt | slow_hot | slow_cold | fast_hot |
|---|---|---|---|---|
| 511 switched units | 8355.2 | 9142.0 | 9138.0 | 7571.9 |
| terminating unit | none | none | none | none |
| array wiring | 32.7 | 32.7 | 32.7 | 32.7 |
| sampling gate | 14.8 | 14.2 | 13.4 | 15.2 |
| comparator input | 7.4 | 7.6 | 7.3 | 7.4 |
| estimated wires | 2.5 | 2.8 | 2.8 | 2.2 |
| gain error | 0.49% | 0.43% | 0.42% | 0.56% |

The extracted array's wiring does not follow the cap corner, while the units do, so the ratio is worst at fast_hot (bcs). The drawn gate holds 3.3 fF more than its schematic (1.75 fF of wiring, and the junction area that Magic gives the dummies on the shared diffusion), and the drawn comparator's input 2.6 fF more (its wiring to inn, avdd, avss and tail).

The two end codes of `slots4_ends` (1011 and 12) give the converted gain error, to within 0.1% by the code step: 0.40% at tt and both slow corners, 0.60% at fast_hot, with no offset error. The row four_slots_ends holds at 2 / 2 / 2 / 3 LSB.

## Attempt 1: terminating unit out

The array's own parasitic stands in for the terminating unit. Its place in the centroid (column 7, row 16 of each side) stays a dummy, with its MIM tied to avss through a TopMetal1 pad and a TopVia1 on a Metal5 landing in the centroid channel, and the strap of column 7 parts round it and reaches the top row through column 6. The side keeps its 16 x 32 common-centroid plan with 511 active units. LVS matches 1022 units, DRC is clean and array_dnl is unchanged (0.08 to 0.20 LSB over 16 seeds at tt).

With the schematic gate and comparator the gain error fell by the expected 0.195%, to 0.35% (slow_cold) to 0.49% (fast_hot) (`signoff sim ... topplate_cap` at each corner). The drawn gate and comparator then took it to the figures above.

## Analysis of the array's part

Scratch extractions of the array with one change each (`signoff extract` on build/work_gain/, tt) give top_p to avss:

| change | top_p to avss |
|---|---|
| as drawn | 32.7 fF |
| straps narrowed to the MIM contact (1.68 um) | 42.8 fF |
| straps merged into one TopMetal1 plane a side | 34.6 fF |
| edge straps widened towards the dummies | 36.6 fF |
| ring dummies removed | 33.6 fF |

The dummies are not the cause. Magic's extraction takes the MIM as a hole in the Metal5 plane, so TopMetal1 fringe over a MIM reaches the substrate (array_cp_over_budget.md), and a lone unit with its own contact metal extracts 0.32 fF from its top plate to the substrate. A silicon measurement or a field solver would be needed to say how much of the 32.7 fF is real; we have neither, so the extracted figure stands.

## Attempt 2: late weights, with the comparator on the late node

Capacitance added to a bit is charged to the input at the sampling instant as well, so it raises C_samp as much as the weights and absorbs no gain (R5-2). The weight has to join after the sampling instant. Each side now has a late node in its own leaf, late_join: 1, 1/2 and 1/4 of a unit and the smallest legal MIM (1.145 um square, 0.135 unit) on bottom plates driven with bits 8 to 5, and the comparator's input. A PMOS holds it at avdd while tracking, and a transmission gate joins it to the top plate one inverter delay pair (0.3 to 1 ns) after track falls. Its charge at avdd is the same on both sides, so it shifts the common mode by about 3 mV and leaves every code threshold at vref x (sum of the signed weights) / C_samp.

The gain row now compares C_samp with the full-scale weight, main and late weights of bits 8 to 0 taken through the join gates, scaled to 512 units: |C_samp / (W_fs x 512/511) - 1| (C-1). `topplate_cap` forces the late block's track_d high to get C_samp with the join gates open, as at the sampling instant, and moves vref with the late node joined to get W_fs.

`signoff sim signoff/ortolan_slot.toml topplate_cap` with every leaf drawn (late_join and the mended comparator included), side p at 0.6 V:

| part (fF) | tt | slow_hot | slow_cold | fast_hot |
|---|---|---|---|---|
| C_samp | 8405.6 | 9192.0 | 9187.1 | 7622.7 |
| late weights of bits 8 to 5, through the join gates | 31.3 | 34.2 | 34.2 | 28.5 |
| join gates' top side | 0.79 | 0.81 | 0.80 | 0.77 |
| gain error, signed | +0.031% | -0.037% | -0.038% | +0.097% |

The comparator's 7.4 fF left C_samp, and the join gates put back 0.8 fF. The row holds within its 0.3% and within the 0.2% stretch at every corner, and the four slots near the ends convert exactly at fast_hot and at the three crossings (doc/crossings.md). The converter's CI figures are in the datasheet.

KLayout-PEX's 2.5D engine (`make kpex`) puts 49.4 fF on the array's top plate against Magic's 32.7 fF, 16.7 fF more. On that extraction the gain error would be about 0.2% higher: about +0.23% at tt, +0.14% at the slow corners and +0.32% at fast_hot. Magic's extraction is the sign-off's, and the spread between the two is the extraction's uncertainty. We have no silicon or field-solver figure to settle it.

## Not tried

- Less capacitance at the sampling instant (the gate's out diffusion and the array's straps) was not needed after attempt 2.
