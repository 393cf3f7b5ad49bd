# ortolan-slot datasheet

ortolan-slot is a 10-bit, 200 kS/s differential SAR ADC IP for IHP SG13G2. It is the shared converter of a four-antenna SMILE receiver: one converter samples every antenna slot of the time-multiplexed baseband, and the slots are separated in code. The conversion controller is also the slot sequencer. Its ring counter drives four one-hot antenna enables, each dwell holds one blanking and one kept conversion, and every kept code carries the tag of the antenna that was enabled when it was sampled. Each antenna is therefore sampled at 25 kS/s.

The input is sampled on the top plates of two binary cap_cmim arrays of 511 switched units a side with monotonic switching, with no terminating unit. A StrongARM comparator with a PMOS input pair follows the common mode from 0.6 V down to about 0.2 V during a conversion, and an SR latch holds its decision for the logic. The analog core takes about 1.2 uW at 200 kS/s.

```
 vinp -5k- [sample_tg] -top_p-+- [cdac P] -botp<8:0>- [cdac_driver] <- dp<8:0> -+
                              +- [comparator] -outp,outn- [sr_latch] -- cmp --->| sar_ctrl
 vinn -5k- [sample_tg] -top_n-+- [cdac N] -botn<8:0>- [cdac_driver] <- dn<8:0> -| (SystemVerilog,
                                   ^ cmp_clk                                    |  sg13g2_stdcell)
          track ^                  +--------------------------------------------+
                                   clk, rst_n -> code<9:0> tag<1:0> ant_en<3:0> valid
```

## Ports

| port | direction | description |
|---|---|---|
| vinp, vinn | in | baseband, 0.6 V common mode, 1.6 Vpp differential full scale, from a 5 kohm source per side |
| vref | in | 0.8 V reference, feeds the bottom-plate drivers only |
| clk | in | 2.4 MHz conversion clock |
| rst_n | in | reset, active low, asserted asynchronously and released through a two-flop synchronizer; it also forces tracking and comparator reset at once |
| code[9:0] | out | offset binary, 512 for an input just above 0 V, 0 and 1023 at overrange |
| tag[1:0] | out | antenna of the code, captured at its sampling edge |
| ant_en[3:0] | out | one-hot antenna enables |
| valid | out | high for one clock when code and tag are new |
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

A dwell is two conversions (10 us): the first is blanking and its code is dropped, the second is kept. A frame is four dwells (40 us). The kept code appears ten cycles after its sample, when the next antenna is already enabled, so the tag always comes from the register loaded at the sampling edge. After the release of rst_n the first conversion starts at the third rising edge of clk, and it is a blanking conversion on antenna 0. A ring counter that is not one-hot reloads antenna 0 at its next rotation.

## Performance

Each row of the specification and of the project's own design budgets, with its limit and its figure at each corner, as the CI run of `signoff run` printed it (`make test` in a fresh clone, both configurations). "Extracted array" means the drawn cdac extracted by Magic with its wiring capacitance, with every other block on its xschem schematic and estimated wire loads. The model rows are figures of the real-number model, whose parameters come from block simulations of that netlist at the same corner and seed. Rows marked stretch are printed and gate nothing.

<!-- rows: written by doc/datasheet_table.py from the CI run; edit that, not this table -->
Configuration `signoff/ortolan_slot.toml`:

| row | limit | tt | slow_hot | slow_cold | fast_hot | from |
|---|---|---|---|---|---|---|
| four_slots_typical | at most 3 LSB | 3 |  |  |  | extracted array (slots4) |
| four_slots | at most 3 LSB | 3 | 2 | 2 | 3 | extracted array (slots4) |
| slot_tags | at most 0 codes | 0 | 0 | 0 | 0 | extracted array (slots4) |
| slot_sequence | at most 0 dwells | 0 | 0 | 0 | 0 | extracted array (slots4) |
| slot_memory | at most 0.78 mV | 6.378e-05 | 0.003908 | 0.01551 | 2.678e-06 | extracted array (memory) |
| analog_power | at most 5 uW | 1.192 |  |  |  | extracted array (slots4) |
| comparator_noise | at most 0.6 mV rms | 0.2843 | 0.2919 | 0.1897 | 0.3722 | schematic (comparator_noise) |
| dnl | at most 0.9 LSB | 0.1745 to 0.4654 over 16 seeds |  |  |  | model, characterized on the extracted array (model_dnl) |
| sndr | at least 54 dB | 59.13 | 59.07 | 59.39 | 58.34 | model, characterized on the extracted array (model) |
| model_agreement | at most 2 LSB | 0 | 1 | 1 | 0 | model, characterized on the extracted array (model) |
| offset | at most 4 LSB (stretch) | 0.04 to 5.24 over 30 seeds |  |  |  | extracted array (offset) |
| sndr_stretch | at least 56 dB (stretch) | 59.13 | 59.07 | 59.39 | 58.34 | model, characterized on the extracted array (model) |
| logic_bench | at most 0 checks | 0 |  |  |  | logic (rtl_bench) |
| logic_reset | at most 0 outputs | 0 |  |  |  | logic (rtl_reset) |
| flow_setup_slow | at least 0 ns | 9.614 |  |  |  | logic (flow) |
| flow_hold_slow | at least 0 ns | 0.38 |  |  |  | logic (flow) |
| flow_setup_fast | at least 0 ns | 9.842 |  |  |  | logic (flow) |
| flow_hold_fast | at least 0 ns | 0.1315 |  |  |  | logic (flow) |
| flow_violations | at most 0 violations | 0 |  |  |  | logic (flow) |
| decision_time | at most 150 ns | 28.26 | 70.7 | 127.5 | 16 | schematic (decision) |
| four_slots_low_supply | at most 3 LSB |  |  |  | 3 at fast_hot vdd=1.08 | extracted array (slots4) |
| budget_settling_tau | at most 109 ns (stretch) | 49.3 | 67.98 | 78.14 | 39.45 | extracted array (tracking_tau) |
| budget_tracking_flatness | at most 30 ns (stretch) | 10.72 | 19.19 | 28.47 | 5.361 | extracted array (ron_sweep) |
| budget_topplate_gain | at most 0.33 % (stretch) | 0.6029 | 0.5485 | 0.5356 | 0.6684 | extracted array (topplate_cap) |
| budget_injection | at most 0.3 LSB (stretch) | 0.1722 | 0.09091 | 0.05712 | 0.2708 | extracted array (injection) |
| budget_offset_drift | at most 0.39 mV (stretch) | 0.1907 (sigma of 10 samples) |  |  |  | schematic (offset_cm) |

Configuration `signoff/cdac.toml`:

| row | limit | tt | slow_hot | slow_cold | fast_hot | from |
|---|---|---|---|---|---|---|
| array_dnl | at most 0.9 LSB | 0.0843 to 0.1983 over 16 seeds |  |  |  | extracted array (dac_weights) |
| budget_array_topplate | at most 11 fF (stretch) | 31.68 | 31.66 |  | 31.66 | extracted array (dac_weights) |
| budget_array_cross | at most 0.5 fF (stretch) | 0.05685 | 0.05685 |  | 0.05685 | extracted array (dac_weights) |
| budget_wiring_weight | at most 0.1 LSB (stretch) | 0.07497 | 0.06877 |  | 0.0829 | extracted array (dac_weights) |
<!-- end of rows -->

## Power

| supply | tt | from |
|---|---|---|
| avdd (sampling gates, comparator, SR latch, leakage) | 0.53 uW | slots4, extracted array |
| vref (bottom-plate drivers and the array's charge) | 0.66 uW | slots4, extracted array |
| analog total, the 5 uW row | 1.19 uW | slots4, extracted array |
| logic (sar_ctrl at 2.4 MHz, routed, typical Liberty) | 10.0 uW | flow, activity of two frames of the routed netlist in Icarus |

The logic figure comes from OpenROAD's power analysis of the routed netlist with the switching of a gate-level run. It is printed and not part of the analog row. The boundary stdcells between the logic and the core took 0.18 uW of dvdd in slots4.

The Walden figure of merit, P / (2^ENOB x fs) with ENOB = (SNDR - 1.76) / 6.02, is 8.1 fJ per conversion step at tt for the analog power alone (model SNDR 59.13 dB, ENOB 9.53), and 76 fJ per step with the logic's power added.

## Model

The chip-level model is the unchanged sar_ctrl around a real-number SystemVerilog model of the analog core with the ports of sar_core (`model/sar_core_model.sv`, `model/ortolan_slot_model.sv`). Its equations are these:

- Each top plate tracks through the 5 kohm source and its gate, tau(v) = (5 kohm + Ron(v)) x C, with Ron swept against input voltage.
- At the sampling edge the held error of the gate, swept against input with its real top-plate load, and kT/C noise are added.
- Each switched bottom plate settles with the driver's time constant and moves both top plates through the bit weights, the cross couplings and the coupling Cpn of the extracted array, against each side's whole capacitance with its parasitic.
- The comparator decides on the differential less its offset at the present common mode (interpolated over 0.6, 0.4, 0.3 and 0.2 V) plus seeded noise of the .noise estimate's sigma. Its delay grows with the log of a small input, and a decision later than the next reset is lost.

`model/characterize.py` measures every parameter at the corner and seed of the run (Ron, held error, capacitance matrix, top-plate capacitance, driver settling, comparator offsets, noise and delay). It takes about a minute of one core. The model then runs in Verilator, about 5 s for a record of 4096 samples an antenna.

Where the SNDR goes: the model bench prints the worst antenna's SNDR with each error term switched off in turn (CI run, model bench, dB).

| term switched off | tt | slow_hot | slow_cold | fast_hot |
|---|---|---|---|---|
| none | 59.13 | 59.07 | 59.39 | 58.34 |
| comparator noise | 60.45 | 60.46 | 59.92 | 60.45 |
| bit weights and cross couplings | 59.45 | 59.34 | 59.62 | 58.68 |
| Ron against input | 59.12 | 59.05 | 59.95 | 58.35 |
| held error | 59.12 | 59.06 | 59.35 | 58.32 |
| kT/C | 59.10 | 59.05 | 59.39 | 58.36 |
| every term | 60.94 | 60.94 | 60.94 | 60.95 |

The comparator noise costs 1.3 to 2.1 dB at most corners. At slow_cold, where the noise is lowest, the gate's Ron against input costs 0.56 dB instead (third harmonic -69 dBc). With every term off the model reads the ideal quantizer's 60.96 dB. Terms not in the table (top-plate parasitic, driver settling, comparator offset and delay) move the SNDR by under 0.05 dB.

## Layout

The drawn cdac is 2 x 512 cap_cmim units of 3.2 um at a 5.1 um pitch, mirrored about a centre column of dummies inside a one-unit ring of dummies, 190 x 170 um (31,797 um2). Top plates join on TopMetal1 over their own side, and bottom plates join per bit on Metal4 and Metal3. The routed sar_ctrl has 249 cells in 4,131 um2 of cell area (a 24,165 um2 die from the stock flow).

![cdac layout](cdac_layout.png)

The drawn array, from build/layout/cdac.gds (`make layout_plot`).

## Curves

![DNL and INL](model_dnl.png)

DNL and INL of the model for the mismatch seed with the largest DNL, from the CI run of model_dnl (model with the extracted array's weights and the comparator's offsets at that seed, code density of a ramp, 128 hits a code).

![spectrum](model_spectrum.png)

Spectrum of the worst antenna at the corner with the lowest SNDR, from the CI run of the model bench (model, 4096 samples at 25 kS/s, 1639 cycles).

![four slots at tt](slots4_tt.png)

The four-slot run at tt from the CI run of slots4 (transistors with the extracted array, logic in co-simulation). Each dwell holds a blanking and a kept conversion, and the enables rotate one cycle after the kept sample.

![Ron of sample_tg](ron_sweep.png)

On-resistance of one sampling gate against input voltage at the four corners, from the CI run of ron_sweep (schematic gate).

`make plots` draws these from the folder of the last `make test`.

## What stays open

- The top-plate parasitic is over its design budget: Cp/Ctot is 0.54% to 0.67% against 0.33%, and the array's share Cp,gnd + 2 Cpn is 31.7 fF against 11 fF. The four-slot row is met at 3 LSB at tt and fast_hot, with no margin left.
- The converter offset under mismatch, a stretch row, reaches 5.24 LSB at one of 30 seeds against 4 LSB. There is no trim.
- slots4 runs with the simulator's default charge tolerance. With 1e-16 it stops at fast_hot.
- The comparator noise is an estimate from .noise at a frozen point of the integration, because ngspice has no periodic noise analysis.
- The model's characterization takes the driver pull-up with the plates floating rather than while tracking, the comparator delay after the operating point rather than after an opposite decision, and one averaged top-plate parasitic with no voltage dependence.
- The flow's violations figure counts the router's DRC, antennas and unrouted nets. KLayout DRC and LVS of the routed logic were not run, and OpenSTA sets up no clock-gating check on the OR that makes cmp_clk.
- The reset test runs the routed netlist at typical delays only, and Icarus models no recovery violation or metastability.
