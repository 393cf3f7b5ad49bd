# ortolan-slot datasheet

ortolan-slot is a 10-bit, 200 kS/s differential SAR ADC IP for IHP SG13G2. It is the shared converter of a four-antenna SMILE receiver: one converter samples every antenna slot of the time-multiplexed baseband, and the slots are separated in code. The conversion controller is also the slot sequencer. Its ring counter drives four one-hot antenna enables, each dwell holds one blanking and one kept conversion, and every kept code carries the tag of the antenna that was enabled when it was sampled. Each antenna is therefore sampled at 25 kS/s.

The input is sampled on the top plates of two binary cap_cmim arrays of 511 switched units a side with monotonic switching, with no terminating unit. A late node a side carries 1, 1/2, 1/4 and 0.135 unit driven with bits 8 to 5, and the comparator's input. It is held at avdd while tracking and joins the top plate just after the sampling instant, so its weight adds to the upper bits without being charged to the input, and the gain error of top-plate sampling is cancelled by construction. A StrongARM comparator with a PMOS input pair follows the common mode from 0.6 V down to about 0.2 V during a conversion, and an SR latch holds its decision for the logic. The analog core takes about 1.38 uW at 200 kS/s. Every analog leaf is drawn in Magic, and the converter is simulated from their extractions.

```
 vinp -5k- [sample_tg] -top_p-+- [cdac P] -botp<8:0>- [cdac_driver] <- dp<8:0> -+
                              +- [late_join] -late_p,late_n-+                  |
                              |      ^ botp/botn<8:5>       |                  |
                              |                 [comparator] -outp,outn- [sr_latch] -- cmp --> sar_ctrl
 vinn -5k- [sample_tg] -top_n-+- [cdac N] -botn<8:0>- [cdac_driver] <- dn<8:0> -| (SystemVerilog,
                                   ^ cmp_clk                                    |  sg13g2_stdcell)
          track ^ (also to late_join)                                           |
                                   clk, rst_n -> code<9:0> tag<1:0> ant_en<3:0> valid
```

## Ports

| port | direction | description |
|---|---|---|
| vinp, vinn | in | baseband, 0.6 V common mode, 1.6 Vpp differential full scale, from a 5 kohm source per side |
| vref | in | 0.8 V reference, feeds the bottom-plate drivers only |
| clk | in | 2.4 MHz conversion clock |
| rst_n | in | reset, active low, asserted asynchronously and released through a two-flop synchronizer; it also forces tracking and comparator reset at once |
| en | in | 1 runs, 0 standby. Asynchronous, through a two-flop synchronizer on the free clock. Read at the c3 edge of a kept conversion while running, and at every clock edge in standby |
| ant_count[1:0] | in | antennas in use: 00 four (as after reset), 01 two, 10 one, 11 read as four. Synchronous to clk, read only at the c3 edge of a kept conversion |
| code[9:0] | out | offset binary, 512 for an input just above 0 V, 0 and 1023 at overrange. Held from one kept conversion to the next, through standby too; 0 after reset |
| tag[1:0] | out | antenna of the code, captured at its sampling edge; always 0 with one antenna |
| ant_en[3:0] | out | one-hot antenna enables; antenna 0 after reset, in standby and with one antenna |
| valid | out | high for one clock when code and tag are new; low in standby |
| avdd, dvdd | supply | analog and logic supply |
| avss, dvss | ground | |

## Operating conditions

| quantity | range |
|---|---|
| avdd, dvdd | 1.08 V to 1.32 V |
| temperature | -40 C to 85 C |
| vref | 0.8 V |
| input common mode | 0.6 V |
| differential full scale | 1.6 Vpp (±0.8 V) |
| source resistance | 5 kohm per side |
| clock | 2.4 MHz |

The corners of sign-off are tt (1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C, wcs passives), slow_cold (ss, 1.08 V, -40 C, wcs) and fast_hot (ff, 1.32 V, 85 C, bcs).

## Timing

A conversion takes 12 cycles of 416.7 ns. Cycle names count from the rising edge that starts the conversion.

| cycle | track | comparator | DAC | sequencer |
|---|---|---|---|---|
| c0, c1 | high | held in reset | every bottom plate at vref | code, tag and valid of the last kept conversion load at the c0 edge |
| c2 | falls at the c2 edge (sampling instant) | strobes on the falling clock edge (decision 9) | unchanged | tag captured at the c2 edge |
| c3 to c11 | low | strobes on each falling edge (decisions 8 to 0) | the previous decision pulls one bit of the higher side to ground | ant_en rotates at the c3 edge of a kept conversion |

A dwell is two conversions (10 us): the first is blanking and its code is dropped, the second is kept. A frame is four dwells (40 us). The kept code appears ten cycles after its sample, when the next antenna is already enabled, so the tag always comes from the register loaded at the sampling edge. After the release of rst_n, with en high, the first conversion starts at the third rising edge of clk, and it is a blanking conversion on antenna 0. A ring counter that is not one-hot reloads antenna 0 at its next rotation.

### Modes

ant_count and en are read at the c3 edge of a kept conversion, the edge where the ring chooses the next antenna. en passes a two-flop synchronizer first, so the value read is the one at the clock edge two cycles before. Between readings neither input has any effect, so a change never splits a dwell, drops a kept code or mislabels a tag, and every antenna is enabled 11 cycles before its blanking sample and 23 cycles before its kept sample.

| mode | ant_count, en | sequence | rate per antenna |
|---|---|---|---|
| four antennas (after reset) | 00 or 11, 1 | antennas 0 to 3, one blanking and one kept conversion each | 25 kS/s |
| two antennas | 01, 1 | antennas 0 and 1 in turn, one blanking and one kept conversion each | 50 kS/s |
| one antenna | 10, 1 | antenna 0, every conversion kept with tag 0 | 200 kS/s |
| standby | any, 0 | no conversion | none |

- A new count enables antenna 0 at the reading edge, and its first dwell starts with a blanking conversion. With one antenna the ring reloads antenna 0 at every reading, and a reload that changes the enables also starts with a blanking conversion.
- en read low enables antenna 0 at the reading edge. The kept code in progress still loads at the next c0 edge, with valid. The converter then stops with track high, the comparator in reset and valid low, and the clocks of its conversion registers are gated. code and tag keep the last kept conversion.
- In standby en is sampled on every rising edge of clk. Its rise starts a blanking conversion on antenna 0 at the third rising edge after it, as a reset release does.
- rst_n during standby resets code and tag to 0 and leaves the converter stopped until en is high.

## Performance

Each row of the specification and of the project's own design budgets, with its limit and its figure at each corner, as the CI run of `signoff run` printed it (`make test` in a fresh clone of commit 08c548d, every configuration). "Extracted leaves" means every analog leaf drawn and extracted by Magic with its wiring capacitance (the gate by the project's own extraction), with estimated wire loads on the nets between the leaves and the kit's boundary stdcells as schematics. "Extracted block" is a leaf alone in its own configuration. The model rows are figures of the real-number model, whose parameters come from block simulations of that netlist at the same corner and seed. Rows marked stretch are printed and gate nothing.

<!-- rows: written by doc/datasheet_table.py from the CI run; edit that, not this table -->
Configuration `signoff/ortolan_slot.toml`:

| row | limit | tt | slow_hot | slow_cold | fast_hot | from |
|---|---|---|---|---|---|---|
| four_slots_typical | at most 3 LSB | 0 |  |  |  | extracted leaves (slots4) |
| four_slots | at most 3 LSB | 0 | 1 | 1 | 0 | extracted leaves (slots4) |
| slot_tags | at most 0 codes | 0 | 0 | 0 | 0 | extracted leaves (slots4) |
| slot_sequence | at most 0 dwells | 0 | 0 | 0 | 0 | extracted leaves (slots4) |
| slot_memory | at most 0.78 mV | 3.731e-05 | 0.003827 | 0.01508 | 1.539e-05 | extracted leaves (memory) |
| analog_power | at most 5 uW | 1.378 |  |  |  | extracted leaves (slots4) |
| comparator_noise | at most 0.6 mV rms | 0.273 | 0.2839 | 0.1885 | 0.3489 | extracted leaves (comparator_noise) |
| dnl | at most 0.9 LSB | 0.2744 to 0.4932 over 16 seeds |  |  |  | model, characterized on the extracted leaves (model_dnl) |
| sndr | at least 54 dB | 58.76 | 58.69 | 58.87 | 58.06 | model, characterized on the extracted leaves (model) |
| model_agreement | at most 2 LSB | 0 | 1 | 1 | 0 | model, characterized on the extracted leaves (model) |
| offset | at most 4 LSB (stretch) | 0.04 to 4.36 over 30 seeds |  |  |  | extracted leaves (offset) |
| sndr_stretch | at least 56 dB (stretch) | 58.76 | 58.69 | 58.87 | 58.06 | model, characterized on the extracted leaves (model) |
| logic_bench | at most 0 checks | 0 |  |  |  | logic (rtl_bench) |
| logic_reset | at most 0 outputs | 0 |  |  |  | logic (rtl_reset) |
| flow_setup_slow | at least 0 ns | 9.722 |  |  |  | logic (flow) |
| flow_hold_slow | at least 0 ns | 0.322 |  |  |  | logic (flow) |
| flow_setup_fast | at least 0 ns | 9.885 |  |  |  | logic (flow) |
| flow_hold_fast | at least 0 ns | 0.1013 |  |  |  | logic (flow) |
| flow_violations | at most 0 violations | 0 |  |  |  | logic (flow) |
| count_change_codes | at most 3 LSB | 0 |  |  |  | extracted leaves (count_change) |
| count_change_tags | at most 0 codes | 0 |  |  |  | extracted leaves (count_change) |
| count_change_sequence | at most 0 conversions | 0 |  |  |  | extracted leaves (count_change) |
| slot_memory_one_antenna | at most 0.78 mV | 7.58e-05 | 0.004281 | 0.0164 | 2.614e-05 | extracted leaves (memory_one) |
| one_antenna_codes | at most 3 LSB (stretch) | 0 | 0 | 0 | 0 | extracted leaves (memory_one) |
| one_antenna_tags | at most 0 codes (stretch) | 0 | 0 | 0 | 0 | extracted leaves (memory_one) |
| standby_analog_power | at most 0.1 uW (stretch) | 0.0009672 | 0.001019 | 5.298e-05 | 0.06877 | extracted leaves (standby) |
| four_slots_ends | at most 3 LSB | 0 | 0 | 0 | 0 | extracted leaves (slots4_ends) |
| four_slots_ends_stretch | at most 1 LSB (stretch) | 0 | 0 | 0 | 0 | extracted leaves (slots4_ends) |
| overrange_recovery | at most 3 LSB | 0 | 0 | 0 | 0 | extracted leaves (overrange) |
| four_slots_low_supply | at most 3 LSB |  |  |  | 0 at fast_hot vdd=1.08 | extracted leaves (slots4) |
| budget_offset_drift | at most 0.39 mV (stretch) | 0.4859 (sigma of 10 samples) |  |  |  | extracted leaves (offset_cm) |
| decision_time | at most 150 ns | 32.23 | 79.26 | 140.1 | 18.95 | extracted leaves (decision) |
| gain_error | at most 0.3 % | 0.04919 | 0.01964 | 0.02067 | 0.1198 | extracted leaves (topplate_cap) |
| gain_error_stretch | at most 0.2 % (stretch) | 0.04919 | 0.01964 | 0.02067 | 0.1198 | extracted leaves (topplate_cap) |
| converted_gain_error | at most 0.3 % (stretch) | 0 | 0 | 0 | 0 | extracted leaves (slots4_ends) |
| converted_offset_error | at most 4 LSB (stretch) | 0 | 0 | 0 | 0 | extracted leaves (slots4_ends) |
| budget_settling_tau | at most 109 ns (stretch) | 49.21 | 67.87 | 78.01 | 39.41 | extracted leaves (tracking_tau) |
| budget_tracking_flatness | at most 30 ns (stretch) | 10.7 | 19.15 | 28.41 | 5.351 | extracted leaves (ron_sweep) |
| budget_injection | at most 0.3 LSB (stretch) | 0.1585 | 0.07555 | 0.036 | 0.2402 | extracted leaves (injection) |
| logic_power | at most 4 uW | 3.795 |  |  |  | logic (flow) |
| clock_gate_setup_slow | at least 0 ns | 414.4 |  |  |  | logic (flow) |
| clock_gate_hold_slow | at least 0 ns | 0.322 |  |  |  | logic (flow) |
| clock_gate_setup_fast | at least 0 ns | 415.6 |  |  |  | logic (flow) |
| clock_gate_hold_fast | at least 0 ns | 0.1013 |  |  |  | logic (flow) |
| standby_logic_power | at most 0.55 uW (stretch) | 0.7613 |  |  |  | logic (flow) |

Configuration `signoff/cdac.toml`:

| row | limit | tt | slow_hot | slow_cold | fast_hot | from |
|---|---|---|---|---|---|---|
| array_dnl | at most 0.9 LSB | 0.08893 to 0.1998 over 16 seeds |  |  |  | extracted block (dac_weights) |
| budget_array_topplate | at most 11 fF (stretch) | 32.75 | 32.74 |  | 32.73 | extracted block (dac_weights) |
| budget_array_cross | at most 0.5 fF (stretch) | 0.05685 | 0.05685 |  | 0.05685 | extracted block (dac_weights) |
| budget_wiring_weight | at most 0.1 LSB (stretch) | 0.07545 | 0.06921 |  | 0.08343 | extracted block (dac_weights) |

Configuration `signoff/comparator.toml`:

| row | limit | tt | slow_hot | slow_cold | fast_hot | from |
|---|---|---|---|---|---|---|
| comparator_offset | at most 0.39 mV | 0.113 | 0.09009 | 0.04419 | 0.1882 | extracted block (comparator_offset) |

Configuration `signoff/sample_tg.toml`:

| row | limit | tt | slow_hot | slow_cold | fast_hot | from |
|---|---|---|---|---|---|---|
| gate_injection | at most 0.3 LSB | 0.1202 | 0.03926 | 0.05046 | 0.2248 | extracted block (sample_tg_injection) |

Configuration `signoff/cdac_driver.toml`:

| row | limit | tt | slow_hot | slow_cold | fast_hot | from |
|---|---|---|---|---|---|---|
| pullup_tau | at most 15 ns | 8.215 | 12.11 | 14.05 | 5.077 | extracted block (pullup_tau) |

Configuration `signoff/sr_latch.toml`:

| row | limit | tt | slow_hot | slow_cold | fast_hot | from |
|---|---|---|---|---|---|---|
| load_imbalance | at most 5 % | 7.53e-05 | 0.0002263 | 5.51e-06 | 7.376e-05 | extracted block (load_imbalance) |

Configuration `signoff/late_join.toml`:

| row | limit | tt | slow_hot | slow_cold | fast_hot | from |
|---|---|---|---|---|---|---|
| join_topside | at most 3.5 fF | 2.295 | 2.379 | 2.348 | 2.242 | extracted block (late_join_topside) |
<!-- end of rows -->

### Gain and offset

The gain error compares C_samp, the capacitance of a top plate charged to the input at the sampling instant, with the full-scale weight W_fs, main and late weights of bits 8 to 0 taken through the join gates: |C_samp / (W_fs x 512/511) - 1|.

| figure | tt | slow_hot | slow_cold | fast_hot | from |
|---|---|---|---|---|---|
| gain error, Magic's extraction (sign-off), worse side and level | +0.049% | -0.020% | -0.021% | +0.120% | topplate_cap, extracted leaves |
| gain error with KLayout-PEX's array top plate (+16.7 fF), side p at 0.6 V | +0.248% | +0.175% | +0.165% | +0.339% | topplate_cap and `make kpex`, extracted leaves |
| gain error from codes 1011 and 12, to within 0.1% | 0% | 0% | 0% | 0% | slots4_ends, extracted leaves |
| offset error from codes 1011 and 12, nominal devices | 0 LSB | 0 LSB | 0 LSB | 0 LSB | slots4_ends, extracted leaves |

The second row adds the 16.7 fF by which KLayout-PEX's 2.5D engine (klayout-pex 0.11.1, `make kpex`) exceeds Magic on the array's top plate, 49.4 fF against 32.7 fF, to C_samp. The two extractors disagree in the MIM stack, and no field solver or silicon figure is at hand, so the spread is the extraction's uncertainty. There is no trim.

## Power

| supply | tt | slow_hot | slow_cold | fast_hot | from |
|---|---|---|---|---|---|
| avdd (sampling gates, comparator, SR latch, late nodes, leakage) | 0.71 uW | 0.54 uW | 0.50 uW | 1.18 uW | slots4, extracted leaves |
| vref (bottom-plate drivers and the array's charge) | 0.67 uW | 0.72 uW | 0.72 uW | 0.62 uW | slots4, extracted leaves |
| analog total (the 5 uW row is at tt) | 1.38 uW | 1.26 uW | 1.21 uW | 1.81 uW | slots4, extracted leaves |
| logic, four antennas at 2.4 MHz | 3.80 uW | 3.27 uW | 3.27 uW | 4.78 uW | flow, routed sar_ctrl |
| boundary stdcells on dvdd | 0.19 uW | 0.15 uW | 0.14 uW | 0.65 uW | slots4, kit SPICE netlists |

The analog and boundary figures come from slots4, and the logic figures from the flow, in the CI run of commit 08c548d. The logic figures come from OpenROAD's power analysis of the routed netlist with the switching of a gate-level Icarus run over two frames, at the kit's typical Liberty (1.2 V, 25 C) for tt, its slow Liberty (1.08 V, 125 C) for both slow corners and its fast Liberty (1.32 V, -40 C) for fast_hot. The Liberty has no 85 C fast corner, so the fast_hot logic leakage is that of -40 C. The logic row is the project's own, at most 4 uW at typical Liberty. It is not part of the analog row.

Every register of sar_ctrl is clocked through the kit's clock gate (sg13g2_lgcp_1) on the edges where it may load, and only 8 of its 51 flip-flops see every edge. Before the gates the logic drew 10.0 uW. The attempts that led here are in doc/logic_power.md.

| clock domain | flip-flops | edges a conversion |
|---|---|---|
| clk, free (reset and en synchronizers) | 4 | 12 |
| gate_run (cycle counter, Gray-coded) | 4 | 12, none in standby |
| gate_phase (track, valid, kept) | 3 | 3 |
| gate_word, below gate_phase (code, tag) | 12 | 1 in a kept conversion |
| gate_ring, below gate_early (ring, count, sample tag, next kind) | 10 | 1 in a kept conversion |
| bits[k]_gate, below gate_early or gate_late (dp[k], dn[k]) | 2 each | 1 |

### Standby

| supply | tt | slow_hot | slow_cold | fast_hot | from |
|---|---|---|---|---|---|
| avdd | 0.85 nW | 0.92 nW | 0.04 nW | 60.9 nW | standby, extracted leaves |
| vref | 0.12 nW | 0.10 nW | 0.01 nW | 7.9 nW | standby, extracted leaves |
| analog total (the project's own stretch target 100 nW) | 0.97 nW | 1.02 nW | 0.05 nW | 68.8 nW | standby, extracted leaves |
| dvdd (boundary stdcells) | 55 nW | 36 nW | 30 nW | 472 nW | standby, kit SPICE netlists |
| logic, clock running | 0.76 uW, leakage 0.06 uW | | | | flow, routed sar_ctrl, typical Liberty |

The analog figures are averages over 24 clock cycles from 2 us after the last valid, with the clock running, in a transient that converts one dwell first and stops after it (the CI run of commit 08c548d). The logic in standby draws leakage plus 0.70 uW, more than the plan's 0.5 uW, because its four synchronizer flip-flops stay on the free clock and take 0.60 uW between them.

### Figure of merit

The Walden figure, P / (2^ENOB x fs) with ENOB = (SNDR - 1.76) / 6.02 and fs = 200 kS/s, uses the model's SNDR of the worst antenna and the powers above, all from the CI run of commit 08c548d. The boundary stdcells are left out.

| corner | SNDR | analog only | analog and logic |
|---|---|---|---|
| tt | 58.76 dB | 9.7 fJ | 36.5 fJ |
| slow_hot | 58.69 dB | 9.0 fJ | 32.2 fJ |
| slow_cold | 58.87 dB | 8.5 fJ | 31.2 fJ |
| fast_hot, the worst | 58.06 dB | 13.9 fJ | 50.4 fJ |

With the logic's 10.0 uW before the clock gates the figure at tt was 80 fJ.

## Model

The chip-level model is the unchanged sar_ctrl around a real-number SystemVerilog model of the analog core with the ports of sar_core (`model/sar_core_model.sv`, `model/ortolan_slot_model.sv`). Its equations are these:

- Each top plate tracks through the 5 kohm source and its gate, tau(v) = (5 kohm + Ron(v)) x C, with Ron swept against input voltage.
- At the sampling edge the held error, swept against input with the real top-plate load and read after the late node has joined (so it holds the join's charge sharing, (vdd - V) x C_late / C_side), and kT/C noise of the sampled capacitance are added.
- Each switched bottom plate settles with the driver's time constant and moves both top plates through the bit weights (main and late, the late ones taken through the join gates), the cross couplings and the coupling Cpn of the extracted array, against each side's whole capacitance with its parasitic and its late node.
- The comparator decides on the differential less its offset at the present common mode (interpolated over 0.6, 0.4, 0.3 and 0.2 V) plus seeded noise of the .noise estimate's sigma. Its delay grows with the log of a small input, and a decision later than the next reset is lost.

`model/characterize.py` measures every parameter at the corner and seed of the run (Ron, held error with the late node joined, capacitance matrix of the array, late weights through the join gates, top-plate capacitance sampled and joined, driver settling, comparator offsets through the join gates, noise and delay). It takes about a minute of one core. The model then runs in Verilator, about 5 s for a record of 4096 samples an antenna.

Where the SNDR goes: the model bench prints the worst antenna's SNDR with each error term switched off in turn (clean-clone CI run of commit 08c548d, model bench, dB).

| term switched off | tt | slow_hot | slow_cold | fast_hot |
|---|---|---|---|---|
| none | 58.76 | 58.69 | 58.87 | 58.06 |
| comparator noise | 60.01 | 59.91 | 59.41 | 59.77 |
| bit weights and cross couplings | 59.57 | 59.32 | 59.51 | 58.75 |
| Ron against input | 58.78 | 58.78 | 59.48 | 58.08 |
| held error | 58.71 | 58.72 | 58.88 | 58.18 |
| kT/C | 58.85 | 58.63 | 58.78 | 58.12 |
| every term | 60.94 | 60.95 | 60.95 | 60.95 |

The comparator noise costs 0.5 to 1.7 dB, and the bit weights, whose late parts widen the upper transitions by about 1/8 LSB, 0.6 to 0.8 dB. At slow_cold the gate's Ron against input costs 0.6 dB as well. With every term off the model reads the ideal quantizer's 60.96 dB. Terms not in the table (top-plate parasitic, driver settling, comparator offset and delay) move the SNDR by under 0.1 dB. Every parameter was characterized on the drawn and extracted leaves.

## Layout

Every analog leaf is drawn in its own Magic script under layout/ and signed off in its own configuration of kind analog. The converter's benches simulate each leaf from its extraction, and only the nets between the leaves keep estimated wire loads until the core is assembled.

| block | area | drawn as | DRC, LVS | own row |
|---|---|---|---|---|
| cdac | 31,797 um2 (190 x 170 um) | 2 x 511 switched cap_cmim units of 3.2 um at a 5.1 um pitch, mirrored about a centre column of dummies inside a one-unit ring of dummies, the terminating unit's place a dummy | 0 errors, 1022 units match | array_dnl |
| comparator | 1,126 um2 (32 x 35 um) | input pair and both cross-coupled pairs split ABBA with end dummies, integrating capacitors mirrored, clock and tail on the centre line, the 30 um tail keeper in a row of its own, the clock buffer beside the tail switch | 0 errors, match | systematic offset at 0.6 V |
| sample_tg | 98 um2 | main devices with their 0.3-width dummies on the shared out diffusion, NMOS in its isolation box | 0 errors, LVS open (the isolbox, signoff/pending) | injection of two gates |
| cdac_driver | 1,212 um2 (92 x 13 um) | 18 inverters at the array's 5.1 um pitch, P side mirrored to the N side, vref and avss rails | 0 errors, match | pull-up tau of bit 8 |
| sr_latch | 155 um2 (18 x 8.6 um) | two mirrored halves, dummy inverter against the output buffer | 0 errors, match | input load imbalance |
| late_join | 464 um2 (30 x 15 um) | two mirrored sides about the shared control, join gates at the array edge so that top_p and top_n stay short, each side's four late capacitors drawn by hand side by side | 0 errors, match | join gates' top side, 3.5 fF |

The sampling gate's isolation box is drawn as the kit's PCell draws it, but signoff cannot read the isolbox device, and Magic writes none. Its converter netlist is therefore the project's own flat Magic extraction with the schematic's isolbox (layout/sample_tg_pex.tcl and layout/layout.mk), which make checks for the schematic's eleven transistors. The kit's KLayout LVS deck, run by hand, matched the nine MOS devices and found the box.

The routed sar_ctrl has 249 cells in 4,131 um2 of cell area (a 24,165 um2 die from the stock flow).

![cdac layout](cdac_layout.png)

The drawn array, from build/layout/cdac.gds (`make layout_plot`).

![leaf layouts](leaves_layout.png)

The other drawn leaves at one scale, named and with a 10 um bar, from their built GDS (`make layout_plot`).

## Curves

![DNL and INL](model_dnl.png)

DNL and INL of the model for the mismatch seed with the largest DNL, from the CI run of model_dnl on commit 08c548d (model with the extracted array's weights and the comparator's offsets at that seed, code density of a ramp, 128 hits a code).

![spectrum](model_spectrum.png)

Spectrum of the worst antenna at the corner with the lowest SNDR, from the CI run of the model bench on commit 08c548d (model, 4096 samples at 25 kS/s, 1639 cycles).

![four slots at tt](slots4_tt.png)

The four-slot run at tt from the CI run of slots4 on commit 08c548d (transistors with every leaf extracted, logic in co-simulation). Each dwell holds a blanking and a kept conversion, and the enables rotate one cycle after the kept sample.

![Ron of sample_tg](ron_sweep.png)

On-resistance of one sampling gate against input voltage at the four corners, from the CI run of ron_sweep (drawn gate, the project's own extraction).

`make plots` draws these from the folder of the last `make test`.

## What stays open

- The array's top plate carries 32.7 fF a side against its 11 fF budget. The late weights cancel the gain error that it causes, so no converter row misses it.
- The sampling gate's LVS is open, because signoff cannot read the kit's isolbox.
- The boundary stdcells simulate from the kit's SPICE netlists. With the kit's layouts extracted, the model's characterization lost its operating point at fast_hot and slow_cold and slots4_ends stopped at slow_cold.
- The converter offset under mismatch, a stretch row, is over 4 LSB at one of 30 seeds, and the comparator's offset drift over common mode (a stretch budget) reads 0.46 mV sigma against 0.39 mV, since the comparator's kickback passes the join gates. There is no trim.
- The comparator noise is an estimate from .noise at a frozen point of the integration, because ngspice has no periodic noise analysis.
- The model's characterization takes the driver pull-up with the plates floating rather than while tracking, the comparator delay after the operating point rather than after an opposite decision, and one averaged top-plate parasitic with no voltage dependence.
- The flow's violations figure counts the router's DRC, antennas and unrouted nets. KLayout DRC and LVS of the routed logic were not run, and OpenSTA sets up no clock-gating check on the OR that makes cmp_clk.
- The reset test runs the routed netlist at typical delays only, and Icarus models no recovery violation or metastability.
- The ring rotates at the c3 edge of a kept conversion, while that conversion still decides bits 8 to 0, and the next antenna's level reaches the held top plates through the sampling gates' off-state capacitance. In the one-antenna run the residues moved with the input step by 3.6e-4 of it at tt and 5.7e-4 at fast_hot, while the sampled values stayed put. A full-scale step from +0.8 V to -0.8 V therefore shifts a kept code's last decisions by up to 0.37 LSB at tt and 0.58 LSB at fast_hot. No row sees it, because the memory rows judge the sampled value, and it moves a code only near a transition. The model leaves it out.
- In standby the logic draws leakage plus 0.70 uW against the plan's 0.5 uW (a stretch row, in the pending list).
- The mode benches run the dvdd of the boundary stdcells only, because the co-simulated logic draws no current.
- Not built yet: the assembled core, the eight-antenna sequence and the reference buffer.
