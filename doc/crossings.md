# Runs at the crossings

The locked corners pair slow devices with the low supply and wcs passives, and fast devices with the high supply and bcs passives. Before the corners counted as closed, each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow. slow and cold is the locked corner slow_cold. The other three are below.

| name | devices | supply | temperature | passives |
|---|---|---|---|---|
| fast, low supply | ff | 1.08 V | 85 C | bcs |
| slow against bcs | ss | 1.08 V | 85 C | bcs |
| fast against wcs | ff | 1.32 V | -40 C | wcs |

Every run used `signoff sim` on a probe configuration that adds these corners to the converter's configuration (`make crossings_config`). Up to the drawn array no block stopped working and no row or budget was missed at a crossing. With every leaf drawn, the converter runs stopped at fast against wcs until the comparator was mended (last section). The fast corner at the low supply stays in CI as the row four_slots_low_supply.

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

The overrange run (`benches/overrange.sp`: +0.85 V, +0.78 mV, -0.85 V and -0.78 mV slots, expected 1023, 512, 0 and 511) with every leaf drawn and extracted, before the late node and the comparator's fix, once outside CI on the probe configuration of `make crossings_config`:

| crossing | codes | code error | analog power |
|---|---|---|---|
| fast, low supply | 1023, 512, 0, 511 | 0 LSB | 1.16 uW |
| slow against bcs | 1023, 512, 0, 511 | 0 LSB | 0.99 uW |
| fast against wcs | stops at 3.02 us, timestep too small at xadc.cmp_clk_a | | |

Before the leaves were drawn, the array with its terminating unit stopped at fast against wcs at 38.0 us at the comparator's tail (R4-2). The section below replaces these runs.

## Convergence under perturbation

`make perturbation` runs slots4_ends and overrange at fast_hot and at the three crossings, each as CI runs it (gear, reltol 1e-4), at reltol 2e-4, at reltol 5e-5, and with the clock's start 5 ps later (a copy of the four-slot include, the deck otherwise unchanged). A run passes when it reaches its end. Its kept codes are then compared with the run as CI runs it at the same corner, where the input lies at least 0.25 LSB from a code transition. Nearer a transition a code may move with any accurate setting, so there the sampled differential (read 10 ns before decision 9) and the last residue (10 ns before decision 0) must agree within 0.1 LSB (0.156 mV). The distance from a transition is taken from the last residue, min(|r|, |1 - |r||) in LSB. `benches/perturbation.py` writes the table, and `tests/test_perturbation.py` tests its reading and its judgement.

Before the change, on the committed circuit with every leaf drawn, all eight runs at fast against wcs stopped (`benches/perturbation.py build/perturbation --corners fast_wcs` on a checkout of that commit, two benches at a time on four cores each):

| bench | corner | setting | end reached | kept codes | against the run as CI runs it | time (s) |
|---|---|---|---|---|---|---|
| slots4_ends | fast_wcs | as_ci | no |  | stopped at 8.435 us | 72 |
| slots4_ends | fast_wcs | reltol_2e-4 | no |  | stopped at 28.435 us | 155 |
| slots4_ends | fast_wcs | reltol_5e-5 | no |  | stopped at 3.018 us | 22 |
| slots4_ends | fast_wcs | clock_5ps | no |  | stopped at 3.852 us | 20 |
| overrange | fast_wcs | as_ci | no |  | stopped at 3.018 us | 23 |
| overrange | fast_wcs | reltol_2e-4 | no |  | stopped at 25.518 us | 152 |
| overrange | fast_wcs | reltol_5e-5 | no |  | stopped at 5.518 us | 39 |
| overrange | fast_wcs | clock_5ps | no |  | stopped at 5.102 us | 33 |

Two runs of the same deck as CI runs it stopped at 3.435 us and at 8.435 us on this host, so the stop moves with the load of the machine. doc/failures/comparator_reset_convergence.md has the cause and the fix.

With the late node, the tail keeper and the comparator's slow internal clock, every one of the 32 runs reaches its end. The table is the run made after the second fix of doc/failures/comparator_reset_convergence.md (join gates of 1.2 um, the boundary stdcells from the kit's SPICE netlists, input bridges with two thresholds), with every leaf as in CI, two benches at a time on four cores each, so each run's time is that of a loaded machine. An earlier run of the same 32, with the kit's layouts for the boundary stdcells, join gates of 0.3 um and one bridge threshold, also reached its end in every run.

| bench | corner | setting | end reached | kept codes | against the run as CI runs it | time (s) |
|---|---|---|---|---|---|---|
| slots4_ends | fast_hot | as_ci | yes | 1011, 12, 541, 482 | reference | 257 |
| slots4_ends | fast_hot | reltol_2e-4 | yes | 1011, 12, 541, 482 | within tolerance | 216 |
| slots4_ends | fast_hot | reltol_5e-5 | yes | 1011, 12, 541, 482 | within tolerance | 263 |
| slots4_ends | fast_hot | clock_5ps | yes | 1011, 12, 541, 482 | within tolerance | 230 |
| slots4_ends | fast_low | as_ci | yes | 1011, 12, 541, 482 | reference | 254 |
| slots4_ends | fast_low | reltol_2e-4 | yes | 1011, 12, 541, 482 | within tolerance | 210 |
| slots4_ends | fast_low | reltol_5e-5 | yes | 1011, 12, 541, 482 | within tolerance | 274 |
| slots4_ends | fast_low | clock_5ps | yes | 1011, 12, 541, 482 | within tolerance | 207 |
| slots4_ends | slow_bcs | as_ci | yes | 1011, 12, 541, 482 | reference | 261 |
| slots4_ends | slow_bcs | reltol_2e-4 | yes | 1011, 12, 541, 482 | within tolerance | 218 |
| slots4_ends | slow_bcs | reltol_5e-5 | yes | 1011, 12, 541, 482 | within tolerance | 262 |
| slots4_ends | slow_bcs | clock_5ps | yes | 1011, 12, 541, 482 | within tolerance | 225 |
| slots4_ends | fast_wcs | as_ci | yes | 1011, 12, 541, 482 | reference | 277 |
| slots4_ends | fast_wcs | reltol_2e-4 | yes | 1011, 12, 541, 482 | within tolerance | 227 |
| slots4_ends | fast_wcs | reltol_5e-5 | yes | 1011, 12, 541, 482 | within tolerance | 290 |
| slots4_ends | fast_wcs | clock_5ps | yes | 1011, 12, 541, 482 | within tolerance | 246 |
| overrange | fast_hot | as_ci | yes | 1023, 512, 0, 511 | reference | 246 |
| overrange | fast_hot | reltol_2e-4 | yes | 1023, 512, 0, 511 | within tolerance | 202 |
| overrange | fast_hot | reltol_5e-5 | yes | 1023, 512, 0, 511 | within tolerance | 254 |
| overrange | fast_hot | clock_5ps | yes | 1023, 512, 0, 511 | within tolerance | 215 |
| overrange | fast_low | as_ci | yes | 1023, 512, 0, 511 | reference | 250 |
| overrange | fast_low | reltol_2e-4 | yes | 1023, 512, 0, 511 | within tolerance | 201 |
| overrange | fast_low | reltol_5e-5 | yes | 1023, 512, 0, 511 | within tolerance | 253 |
| overrange | fast_low | clock_5ps | yes | 1023, 512, 0, 511 | within tolerance | 221 |
| overrange | slow_bcs | as_ci | yes | 1023, 512, 0, 511 | reference | 260 |
| overrange | slow_bcs | reltol_2e-4 | yes | 1023, 512, 0, 511 | within tolerance | 218 |
| overrange | slow_bcs | reltol_5e-5 | yes | 1023, 512, 0, 511 | within tolerance | 262 |
| overrange | slow_bcs | clock_5ps | yes | 1023, 512, 0, 511 | within tolerance | 219 |
| overrange | fast_wcs | as_ci | yes | 1023, 512, 0, 511 | reference | 282 |
| overrange | fast_wcs | reltol_2e-4 | yes | 1023, 512, 0, 511 | within tolerance | 231 |
| overrange | fast_wcs | reltol_5e-5 | yes | 1023, 512, 0, 511 | within tolerance | 286 |
| overrange | fast_wcs | clock_5ps | yes | 1023, 512, 0, 511 | within tolerance | 243 |

Of the 128 kept codes, 20 lay nearer than 0.25 LSB to a transition (0.083 LSB at the nearest). For those the sampled differentials and residues of the perturbed runs differ from the runs as CI runs them by at most 4.4 uV, against the 156 uV tolerance. The four slots near the ends read exactly 1011, 12, 541 and 482 at every crossing. The whole target took 17.6 minutes of wall time on 8 cores.
