# Converter offset above the stretch row

## What failed

The offset stretch row (offset on the first comparison, 30 seeds at tt, at most 4 LSB) read 4.6 LSB at seed 17 with the first comparator, the other seeds 0.04 to 3.5 LSB. The sampling gate has since gained an isolated body and diffusion dummies, which adds devices ahead of the comparator in the netlist and so draws other values for the comparator at each seed. With the same first comparator the row now reads 5.08 LSB at seed 13, and seeds 9 and 12 are also over.

## Cause

Almost all of it is the input pair's threshold mismatch. With the comparator's own mismatch turned off, seed 17 read -0.06 mV against -7.19 mV with it. At that seed the pair's thresholds differed by 7.4 mV (2.4 sigma) and the pair's lengths by 5.4 nm. In the injection budget of the first cut (offset_drift_dr6.md), the pair's Vt gives 3.04 mV of the 3.2 mV sigma at 0.6 V, and the latch adds only 0.8 mV in quadrature.

The pair's gate area cannot simply grow. With the plates driven in antiphase, topplate_cap sees the whole gate of M1 in reset, and a fit over the sizes we ran gives about 2.26 fF/um2 of gate area plus 0.83 fF/um of width. The first cut's 3 um / 0.35 um pair gives 4.7 to 5.2 fF, and the top-plate parasitic is already over its budget.

## Attempts

- Attempt 1 is the first cut, measured again on the present sampling gate.
- Attempt 2 enlarged the latch devices for the drift budget (latch PMOS 1.5 um / 0.5 um, latch NMOS 4 um / 0.7 um) with a thick-oxide tail and a symmetric SR latch load. The pair was unchanged.
- Attempt 3 keeps attempt 2 and reshapes the pair to 2.2 um / 0.6 um. Less width leaves room for 26% more gate area (threshold sigma 11% lower) at no more input capacitance than the first cut at any corner. The integrating capacitors went to 46 fF to keep the time to decide at slow_cold within 150 ns (127 ns).

| figure | attempt 1 | attempt 2 | attempt 3 (kept) |
|---|---|---|---|
| worst offset (LSB, seed) | 5.08 (13) | 5.00 (13) | 4.44 (13) |
| seeds over 4 LSB | 3 | 3 | 3 |
| offset sigma over 30 seeds (mV) | 3.66 | 3.61 | 3.26 |

offset_lsb per seed:

| seeds | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|
| 1 to 5 | 2.76 3.72 0.36 2.20 0.84 | 2.92 3.48 0.20 2.12 0.76 | 2.68 3.16 0.28 1.88 0.92 |
| 6 to 10 | 0.52 0.60 3.08 4.60 1.32 | 0.20 0.68 3.32 4.44 1.40 | 0.36 0.52 2.92 4.12 1.32 |
| 11 to 15 | 1.24 4.68 5.08 2.92 2.04 | 1.16 4.44 5.00 2.92 2.04 | 1.16 4.28 4.44 2.60 1.96 |
| 16 to 20 | 1.72 1.24 0.12 2.12 0.28 | 1.72 1.40 0.12 2.52 0.44 | 1.56 1.24 0.28 1.88 0.44 |
| 21 to 25 | 0.36 0.36 2.68 2.60 2.68 | 0.76 0.36 2.44 2.52 2.60 | 0.52 0.20 2.20 2.20 2.20 |
| 26 to 30 | 1.24 0.76 0.20 0.04 2.28 | 0.92 0.52 0.04 0.12 2.44 | 1.16 0.76 0.20 0.12 2.04 |

The search resolves 0.125 mV (0.08 LSB). New devices were added after the existing ones in each netlist, so a seed draws the same normalised values for the pair and the latch in all three attempts, as the per-seed figures bear out.

## Still missed

The row is still missed after attempt 3, with 4.44 LSB at seed 13 as the best figure. Bringing seed 13 under 4 LSB needs about 10% less pair sigma, or 23% more gate area, which costs about 0.7 fF of input capacitance a side at 2.2 um width. The remaining routes are an offset correction (a trim at the comparator or a foreground calibration in sar_ctrl) or a larger top-plate parasitic, and neither is a comparator change alone.

These seeds use the schematic array. The project's configuration simulates the extracted array, which again changes what each seed draws for the comparator, so CI will show other seeds at the top of the list.

## Runs

`signoff sim build/comparator/comparator_probe.toml offset -D design=a1|a2|a3 --corner tt --samples 30`, one core each, about 45 s a seed.

## On the extracted array

The CI run with the drawn array put back, and with the benches driving track and the strobe through the converter's nand2b cells, reads 0.04 to 5.24 LSB over the same 30 seeds, with seed 2 alone over 4 LSB (seed 30 at 5.4 LSB before the cell change). The netlist ahead of the comparator changed, as it did when the sampling gate changed, and we take it that each seed therefore draws other values for the comparator, so the worst seed moves. The row stays a listed miss.
