# Mode benches

Three transistor benches run the whole converter in the modes that sar_ctrl gained with its inputs ant_count[1:0] and en. Each is a plain deck on the extracted leaves with the logic in co-simulation, as slots4 is, and shares its supplies, clock, reset, converter and output loads through `benches/modes_run.inc`. The clock and reset are those of slots4, so conversion k starts (c0) at 1767.17 ns + k x 5 us and samples 833.33 ns later.

| bench | deck, post script | mode | rows |
|---|---|---|---|
| memory_one | `benches/memory_one.sp`, `benches/memory_one.py` | one antenna from reset | slot_memory_one_antenna (0.78 mV, every corner), one_antenna_codes and one_antenna_tags (stretch) |
| count_change | `benches/count_change.sp`, `benches/count_change.py` | two antennas, then four from the middle of a dwell | count_change_codes (3 LSB), count_change_tags (0), count_change_sequence (0), at tt |
| standby | `benches/standby.sp`, `benches/standby.py` | four antennas, then en low | standby_analog_power (0.1 uW, stretch, the project's own target) |

`benches/modes.py` holds what the first two share: the conversions of a run with their antenna, kind, code and tag, and the sequence that the mode rules give from the count read just before each kept c3 edge. Its tests and those of the three post scripts are in `tests/test_modes.py`.

## One antenna

ant_count is 10 and en is high from the start. The count register resets to four, so the first kept conversion (1) reads a change and conversion 2 blanks. From conversion 3 on every conversion is kept with tag 0. The differential input steps at the c3 edge of the conversion before each sample, where a rotation of the ring would change it, through zero, zero, +0.8 V, zero, -0.8 V and zero on conversions 3 to 8. The memory is the sampled differential of each zero after full scale less that of conversion 4 (a zero after a zero), read as slots4 reads it, 10 ns before decision 9. The code error is the distance in codes to the nearer ideal code, so both 511 and 512 are right for an input of exactly zero.

## Count change

ant_count is 01 from the start and falls to 00 20 ns after the c5 edge of conversion 6, inside a dwell of antenna 0, where two antennas would next enable antenna 1. The c3 edge of conversion 7 reads it, enables antenna 0 again, and antennas 0 to 3 then dwell in conversions 8 to 15. Before the change the dwells go 0, 0, 1, 0, because the first reading after reset is a change from four. The post script checks each conversion's antenna and kind against the rules, each kept code against the slots4 code of the antenna enabled at its sample, its tag against that antenna, and that each antenna gave a kept code after the change.

## Standby

en falls at 7.05 us, between clock edges, during the kept conversion of antenna 0, and is read low at its c3 edge. The converter then stops after that conversion's valid (which ends at 12.18 us) with antenna 0 enabled. The currents of avdd, vref and dvdd are averaged over 24 clock cycles (10 us) from 2 us after the fall of the last valid, with the clock running. The post script fails the run unless track and cmp_clk stay high, valid low, antenna 0 alone enabled, and code and tag unchanged through the window. dvdd carries only the boundary stdcells here, because the logic itself is co-simulated and draws nothing.

## Results at the corners

Every run reached its end. Folders are under `build/modes_benches/`, named BENCH_CORNER (memory_one_tt, standby_fast_hot, count_change_tt), and each holds the deck, run.log and post.log under `spec/BENCH/CORNER/`.

| figure | tt | slow_hot | slow_cold | fast_hot |
|---|---|---|---|---|
| memory_mv | 0.000076 | 0.0043 | 0.0164 | 0.000026 |
| memory_pos_mv | 0.000076 | 0.0042 | 0.0162 | 0.000026 |
| memory_neg_mv | 0.000057 | 0.0043 | 0.0164 | 0.000001 |
| code_error_lsb, tag_errors, sequence_errors (one antenna) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| standby_avdd_uw | 0.00085 | 0.00092 | 0.000043 | 0.0612 |
| standby_vref_uw | 0.00012 | 0.00010 | 0.000010 | 0.0079 |
| standby_analog_uw | 0.00097 | 0.0010 | 0.000053 | 0.0690 |
| standby_dvdd_uw | 0.055 | 0.036 | 0.030 | 0.483 |
| code_error_lsb, tag_errors, sequence_errors (count change) | 0, 0, 0 | | | |

The one-antenna kept codes are 512, 512, 512, 1023, 512, 0, 512 at every corner, and the count change keeps 961, 961, 67, 961, 961, 67, 602, 381 with tags 0, 0, 1, 0, 0, 1, 2, 3. Standby holds code 961 and tag 0, the last kept conversion. Standby is highest at fast_hot, where the analog core leaks 69 nW of its 100 nW target.

These runs use the co-simulation library built from the merged logic of commit 9cc1769 (one gate per decision bit, Gray-coded counter). A first set on the library of the commit before (cf68d1d) printed the same figures to every printed digit, and is kept in `build/modes_benches/old_logic/`. One run of that set, standby at fast_hot with reltol 5e-5, did not start, because the library was being rebuilt when ngspice loaded it ("d_cosim failed to load simulation binary").

The standby figures above come from a first deck in which en fell at 17.05 us. The deck was then shortened so that en falls at 7.05 us and the run ends at 25 us, because CI had gone over its time. The clean-clone CI run of commit 08c548d, on the shortened deck, gave standby_analog_uw = 0.00097, 0.0010, 0.000053 and 0.0688 uW and standby_dvdd_uw = 0.055, 0.036, 0.030 and 0.472 uW at tt, slow_hot, slow_cold and fast_hot, with code 961 and tag 0 held.

## Runs off the corners and perturbed

The off-corner runs use fast devices at the high supply, -40 C and wcs passives (fast_wcs of `make crossings_config`), through `build/modes_benches/configs/crossings.toml`, a copy of the configuration that includes the crossings' limits. The perturbed runs use copies with reltol 2e-4 or 5e-5 in the spice options, or copies of the decks whose include starts the clock 5 ps later (`configs/clock_5ps/`). memory_one and standby are perturbed at fast_hot, the corner where converter runs have stopped before, and count_change at tt, its one corner. Kept codes and plates are compared with the run at the same corner as CI runs it by `compare()` of `benches/perturbation.py` (codes away from a transition, sampled differential and last residue within 0.1 LSB).

| bench | corner | setting | folder | end reached | figures | against the run as CI runs it |
|---|---|---|---|---|---|---|
| memory_one | fast_wcs | as CI | memory_one_fast_wcs | yes | memory 0.000073 mV, codes 0, tags 0, sequence 0 | |
| count_change | fast_wcs | as CI | count_change_fast_wcs | yes | codes 0, tags 0, sequence 0 | |
| standby | fast_wcs | as CI | standby_fast_wcs | yes | analog 0.0013 uW (avdd 0.0012, vref 0.00012), dvdd 0.098 uW | |
| memory_one | fast_hot | reltol 2e-4 | memory_one_fast_hot_reltol_2e-4 | yes | memory 0.000014 mV, codes 0, tags 0, sequence 0 | within tolerance |
| memory_one | fast_hot | reltol 5e-5 | memory_one_fast_hot_reltol_5e-5 | yes | memory 0.000034 mV, codes 0, tags 0, sequence 0 | within tolerance |
| memory_one | fast_hot | clock 5 ps later | memory_one_fast_hot_clock_5ps | yes | memory 0.000027 mV, codes 0, tags 0, sequence 0 | within tolerance |
| count_change | tt | reltol 2e-4 | count_change_tt_reltol_2e-4 | yes | codes 0, tags 0, sequence 0 | within tolerance |
| count_change | tt | reltol 5e-5 | count_change_tt_reltol_5e-5 | yes | codes 0, tags 0, sequence 0 | within tolerance |
| count_change | tt | clock 5 ps later | count_change_tt_clock_5ps | yes | codes 0, tags 0, sequence 0 | within tolerance |
| standby | fast_hot | reltol 2e-4 | standby_fast_hot_reltol_2e-4 | yes | analog 0.0690 uW (avdd 0.0612, vref 0.0079), dvdd 0.484 uW | same analog figure to 0.001% |
| standby | fast_hot | reltol 5e-5 | standby_fast_hot_reltol_5e-5 | yes | analog 0.0690 uW (avdd 0.0612, vref 0.0079), dvdd 0.482 uW | same analog figure to 0.001% |
| standby | fast_hot | clock 5 ps later | standby_fast_hot_clock_5ps | yes | analog 0.0690 uW (avdd 0.0612, vref 0.0079), dvdd 0.483 uW | same analog figure to 0.001% |

Every run reached its end.

## Residue at decision 0

The last residue of a conversion moves with the input step that the next slot brings during its hold, although its sampled differential does not. In the one-antenna run the five zero conversions all sample 0.0043 mV at tt and all give code 512, but their residue 10 ns before decision 0 is -1.48, -1.48, -1.19, -1.77 and -1.48 mV. The two that differ are the zeros during which the input steps to +0.8 V and to -0.8 V at c3, and the shift is +0.29 and -0.29 mV. A diagnostic copy of the deck (`build/modes_benches/diag/`, run diag_memory_one_tt) shows the comparator's tail at the same voltage before decisions 9 and 0 in every zero conversion, so the charge comes in through the sampling gates while they are off. The feedthrough is 3.6e-4 of the differential step at tt and 5.7e-4 at fast_hot.

In four-antenna use the ring rotates at c3 of every kept conversion, after decision 9, so decisions 8 to 0 of a kept code see a shift of that fraction of the step to the next antenna's level. A step from +0.8 V to -0.8 V gives 0.58 mV (0.37 LSB) at tt and 0.91 mV (0.58 LSB) at fast_hot. The count-change run shows it too: the kept codes of antenna 0 read 0.88 mV of residue where antenna 0 follows and 0.38 mV where antenna 1 (1.39 V lower) follows. The slot memory rows judge the sampled differential only, so they do not see this crosstalk. It moves a code only for an input near a transition, and every code error of these benches is 0.

The shortened standby deck was run again off the corners and perturbed (folders `short_standby_*`), and every run reached its end: fast_wcs 0.00131 uW analog and 0.098 uW dvdd, and at fast_hot 0.068765 uW analog with reltol 2e-4, with reltol 5e-5 and with the clock 5 ps later, dvdd 0.471 to 0.474 uW.
