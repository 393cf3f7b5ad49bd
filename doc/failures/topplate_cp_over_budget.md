# Top-plate parasitic above the Cp/Ctot budget

## What failed

The top-plate capacitance bench (`topplate_cap`) printed Cp/Ctot of 0.58% a side at fast_hot with the 2.8 um unit and a 4.5/0.25 um sampling gate, against the budget of 0.33% at every corner. After moving the unit to 3.2 um it still printed 0.34% (slow_cold) to 0.44% (fast_hot).

## Cause

The sampling gate gave 22 to 26 fF of the 30 to 33 fF. Splitting it device by device at fast_hot and 0.6 V shows where it sits:

| device | total | junctions |
|---|---|---|
| MN, 4.5 um | 4.0 fF | 1.3 fF |
| MP, 4.5 um | 3.5 fF | 1.5 fF |
| MND, 2.25 um | 9.4 fF | 1.3 fF |
| MPD, 2.25 um | 9.3 fF | 1.5 fF |

The dummies carry 19 of the 26 fF, almost all of it channel, because they are in inversion while holding. Their junctions are small. The gate width is set by the tracking flatness, so the gate's Cp grows with Ctot and its share of Cp/Ctot does not depend on the unit size. Only the comparator input and the wires (6 to 8 fF) shrink in ratio when the unit grows.

A sweep of the dummy size at 4.5 um and fast_hot shows why the dummies cannot simply shrink. The main channel charge does not split evenly, because the 5 kohm source holds back the input side, so half-size dummies cancel only part of it:

| dummy / main | 0 | 0.3 | 0.4 | 0.5 | 0.6 |
|---|---|---|---|---|---|
| Cp/Ctot | 0.193% | 0.342% | 0.393% | 0.444% | 0.495% |
| injection | 0.79 LSB | 0.49 LSB | 0.39 LSB | 0.28 LSB | 0.18 LSB |

## Attempt 1: unit capacitor

The unit moved from 2.8 um to 3.2 um, the largest that kept the flatness within 30 ns at slow_cold (27.6 ns). Cp/Ctot fell from 0.58% to 0.44% at fast_hot. This is the gate as it stood before attempts 2 and 3.

## Attempt 2: NMOS body at the input

SG13G2 has an isolated p-well for sg13_lv_nmos: the isolbox, a p-well on nBuLay inside an n-well ring, with its own diode model (`isolbox` in diodes.lib). Its well-to-ring junction is 0.97 fF/um2 of inner area plus 0.44 fF/um of inner edge, inside a 2.1 um ring. A 6.1 x 4.6 um box around the NMOS and its tap adds about 14 fF at zero bias, but on the body node, not on the top plate.

By hand, the body at the input removes the NMOS body effect in the dead zone. The Ron sweep at slow_cold gave Ron,max 2.38 kohm against 3.40 kohm at the same 4.5 um, 1.43 times the conductance. We therefore took both main devices to 3.2 um (29% less) with half-size dummies, and expected the gate's Cp to fall by the same 29%, to about 18.6 fF at fast_hot, or 0.34%.

A body tied to the input for good does not work. Once the conversion pulls a top plate down to about 0.2 V while its input stays high, the n+ top-plate diffusion is forward biased against the p-well and clamps the plate about 0.6 V below the input (see nmos_body_clamp.md). The body is therefore switched: to the input while tracking (MBP and MBT) and to avss while holding (MBN). The dummy NMOS stays in the substrate in this attempt.

| figure | tt | slow_hot | slow_cold | fast_hot |
|---|---|---|---|---|
| Cp/Ctot | 0.316% | 0.283% | 0.267% | 0.341% |
| Cp | 25.7 fF | 25.3 fF | 23.8 fF | 25.0 fF |
| gate part, 0.6 V | 18.1 fF | 17.0 fF | 15.6 fF | 18.7 fF |
| tracking flatness | 10.7 ns | 18.8 ns | 26.9 ns | 5.3 ns |
| settling tau | 47.0 ns | 64.6 ns | 73.0 ns | 37.1 ns |
| injection | 0.049 LSB | 0.021 LSB | 0.043 LSB | 0.099 LSB |
| slot memory | 0.00002 mV | 0.0021 mV | 0.0075 mV | 0.00004 mV |

The gate's Cp fell as calculated, but fast_hot still misses 0.33%. The unexpected gain is the injection, down from 0.28 to 0.10 LSB at fast_hot. We take this to be the NMOS conducting further into the upper part of the range once its body follows the input, so that its electrons cancel more of the PMOS holes at the ends.

## Attempt 3: dummies in the top-plate diffusion, resized

Each main device is drawn as two 1.6 um fingers with out in the middle, and its dummy sits between the two fingers, so both of the dummy's diffusions are the main device's top-plate diffusions. The top-plate side then has two inner diffusions of 1.6 x 0.38 um in place of one end diffusion of the main device and two of the dummy. In the schematic the main devices carry these areas and perimeters by hand and the dummies carry near-zero values. By hand this removes about 45% of the top-plate junction area. At 4.5 um with half-size dummies alone, it saved 3.1 fF (0.444% to 0.401% at fast_hot).

The injection margin of attempt 2 is then spent on smaller dummies. A dummy narrower than the finger stands on a neck of the active between the fingers. We swept the dummy size at fast_hot with 3.2 um devices and the switched body:

| dummy / main | 0.25 | 0.3 | 0.35 | 0.4 | 0.5 |
|---|---|---|---|---|---|
| Cp/Ctot | 0.234% | 0.249% | 0.264% | 0.280% | 0.311% |
| injection | 0.273 LSB | 0.237 LSB | 0.201 LSB | 0.164 LSB | 0.091 LSB |

We chose 0.3, which keeps 20% of the injection budget in hand. The kit's isolbox model stopped the memory run at slow_cold in this form, so its junction is drawn as a 14 fF capacitor (isolbox_model_timestep.md). The figures at every corner:

| figure | tt | slow_hot | slow_cold | fast_hot |
|---|---|---|---|---|
| Cp/Ctot | 0.236% | 0.214% | 0.204% | 0.249% |
| Cp | 19.2 fF | 19.1 fF | 18.2 fF | 18.3 fF |
| gate part, 0.6 V | 11.5 fF | 10.8 fF | 10.0 fF | 11.9 fF |
| tracking flatness | 10.4 ns | 18.6 ns | 27.6 ns | 5.2 ns |
| settling tau | 47.3 ns | 65.8 ns | 75.7 ns | 37.2 ns |
| injection | 0.149 LSB | 0.075 LSB | 0.049 LSB | 0.237 LSB |
| slot memory | 0.00003 mV | 0.0026 mV | 0.0106 mV | 0.00002 mV |

Cp/Ctot is now within 0.33% at every corner, and every other budget of the front end still holds. slots4 at fast_hot reads 962, 66, 602 and 381, 1 LSB from ideal where the first converter read 2 LSB. The flatness at slow_cold still binds the width. Two fingers with a narrow dummy read 27.6 ns against 26.9 ns for attempt 2, so we kept 3.2 um rather than trim it. Dummies of 0.25 would give 0.234% at 0.273 LSB of injection.

The unit capacitor need not move. The gate's share is now about 0.16% of Ctot at any unit size, and the remaining 6 to 8 fF of comparator input and wires is 0.09% at fast_hot.

## Crossings

We ran the final gate once at the crossings that the specification's ranges allow, outside CI:

| figure | ff, 1.08 V, 85 C, bcs | ss, 1.08 V, 85 C, bcs | ff, 1.32 V, -40 C, wcs |
|---|---|---|---|
| Cp/Ctot | 0.244% | 0.245% | 0.225% |
| gate part, 0.6 V | 11.5 fF | 10.8 fF | 11.9 fF |
| tracking flatness | 7.8 ns | 15.3 ns | 7.3 ns |
| settling tau | 41.8 ns | 52.8 ns | 47.4 ns |
| injection | 0.185 LSB | 0.093 LSB | 0.196 LSB |
| slot memory | 0.00002 mV | 0.0001 mV | 0.00003 mV |

No block stopped working and no budget was missed there. slow_cold is in the table of attempt 3.

## On the extracted array

The figures above come from the schematic array with the 3 fF estimate of its wiring, and from the first form of topplate_cap, which drove both top plates in phase. The bench now drives them in antiphase, so the coupling between top_p and top_n counts twice, and it takes Ctot from the capacitance that switching moves (vref driven through the drivers, times 512/511), so the array's wiring to its own bottom plates counts as weight and not as Cp. On the extracted array, with the attempt-3 gate, it prints 0.60% (tt), 0.55% (slow_hot), 0.54% (slow_cold) and 0.67% (fast_hot): 49 to 51 fF a side, of which the gate gives 10 to 12 fF, the comparator 5 fF, the estimated wires to the gate and comparator 2.5 fF and the array 31.7 fF (see array_cp_over_budget). The budget stays missed after three attempts on the gate and is listed. slots4 on the extracted array reads its codes 2 LSB (slow corners) to 3 LSB (tt, fast_hot) from ideal, which meets the 3 LSB row with no margin left at tt and fast_hot.

## Runs

All runs used `signoff sim build/gate/gate_probe.toml BENCH --corner CORNER -D variant=NAME`, one core each. Attempt 1 is variant v1, attempt 2 is x2s, attempt 3 is v3 (the schematic now in xschem/sample_tg.sch), and the sweeps are xk*, xs05 and x3k*. The device split comes from build/gate/gate_parts.sp and the hold checks from build/gate/hold_droop.sp. Figures are in build/gate/runs.
