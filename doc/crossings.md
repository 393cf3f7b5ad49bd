# Runs at the crossings

The locked corners pair slow devices with the low supply and wcs passives, and fast devices with the high supply and bcs passives. Before the corners counted as closed, each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow. slow and cold is the locked corner slow_cold. The other three are below.

| name | devices | supply | temperature | passives |
|---|---|---|---|---|
| fast, low supply | ff | 1.08 V | 85 C | bcs |
| slow against bcs | ss | 1.08 V | 85 C | bcs |
| fast against wcs | ff | 1.32 V | -40 C | wcs |

Every run used `signoff sim` on a probe configuration that adds these corners to the converter's configuration (`make crossings_config`). Up to the drawn array no block stopped working and no row or budget was missed at a crossing. With every leaf drawn, the overrange run stops at fast against wcs (last section). The fast corner at the low supply stays in CI as the row four_slots_low_supply.

## Sampling gate

Final gate on the schematic array with the 3 fF estimate of its wiring (ron_sweep, tracking_tau, injection, memory and the first form of topplate_cap).

| figure | budget | fast, low supply | slow against bcs | fast against wcs | slow_cold |
|---|---|---|---|---|---|
| Cp/Ctot | 0.33% | 0.244% | 0.245% | 0.225% | 0.204% |
| tracking flatness | 30 ns | 7.8 ns | 15.3 ns | 7.3 ns | 27.6 ns |
| settling tau | 109 ns | 41.8 ns | 52.8 ns | 47.4 ns | 75.7 ns |
| held differential error | 0.3 LSB | 0.185 LSB | 0.093 LSB | 0.196 LSB | 0.049 LSB |
| slot memory | 0.78 mV | 0.00002 mV | 0.0001 mV | 0.00003 mV | 0.0106 mV |

## Comparator and SR latch

Kept comparator (thick-oxide tail) and SR latch with equal input loads, schematic (decision and comparator_noise).

| figure | limit | fast, low supply | slow against bcs | fast against wcs | slow_cold |
|---|---|---|---|---|---|
| first decision, 0.4 mV at 0.6 V common mode | 150 ns | 34.0 ns | 63.4 ns | 14.7 ns | 127.4 ns |
| noise at 0.2 V common mode, an estimate from .noise | 0.6 mV rms | 0.347 mV | 0.312 mV | 0.254 mV | 0.190 mV |

## Whole converter

slots4 with the extracted array, the final gate and the kept comparator. Before the start state was defined in the boundary cells, slots4 aborted at the two fast crossings and did not leave its operating point at the slow one.

| figure | limit | fast, low supply | slow against bcs | fast against wcs |
|---|---|---|---|---|
| kept codes (961, 67, 602, 381) | | 964, 64, 603, 380 | 964, 64, 603, 380 | 964, 65, 603, 380 |
| four-slot code error | 3 LSB | 3 | 3 | 3 |
| tag and sequence errors | 0 | 0, 0 | 0, 0 | 0, 0 |
| analog power | 5 uW | 1.15 uW | 0.99 uW | 1.46 uW |

The fast, low-supply and slow-against-bcs runs used `.option chgtol=1e-16`; the fast-against-wcs run used the default tolerance, which slots4 keeps in CI (see failures/slots4_step_control.md).

## Model

The model bench and model_dnl at the fast, low-supply crossing (`signoff sim signoff/ortolan_slot.toml model --corner fast_hot --at vdd=1.08`, and the same for model_dnl with its 16 seeds). Both characterize the blocks at that point first, on the extracted array and the schematic of every other block.

| figure | limit | fast, low supply |
|---|---|---|
| model against the transistor four-slot run | 2 LSB | 0 (964, 64, 603, 380 in both) |
| SNDR of the worst antenna, 10.004 kHz at -1 dBFS | 54 dB | 58.58 dB |
| third harmonic of that antenna | | -75.5 dBc |
| largest DNL over 16 seeds | 0.9 LSB | 0.45 LSB |
| largest INL over 16 seeds | | 0.41 LSB |

## Overrange with every leaf drawn

The overrange run (`benches/overrange.sp`: +0.85 V, +0.78 mV, -0.85 V and -0.78 mV slots, expected 1023, 512, 0 and 511) with every leaf drawn and extracted, run once outside CI on the probe configuration of `make crossings_config` (`signoff sim build/crossings/ortolan_slot.toml overrange --corner NAME`, each crossing from a copy of that file under its own name so that the runs keep separate folders). CI runs it at the four locked corners.

| crossing | codes | code error | analog power |
|---|---|---|---|
| fast, low supply | 1023, 512, 0, 511 | 0 LSB | 1.16 uW |
| slow against bcs | 1023, 512, 0, 511 | 0 LSB | 0.99 uW |
| fast against wcs | stops at 3.02 us, timestep too small at xadc.cmp_clk_a | | |

Before the leaves were drawn, the array with its terminating unit stopped at fast against wcs at 38.0 us at the comparator's tail (R4-2), and the array without it ran there to its end with the codes above. Both stops fall on a c3 edge, where the comparator resets after a latched decision while its tail floats. The case stays open in signoff/pending as comparator_tail_reset.
