# ortolan-slot

ortolan-slot is a 10-bit, 200 kS/s differential SAR ADC for IHP SG13G2. It is the shared converter of a four-antenna SMILE receiver: one converter samples every antenna slot of the time-multiplexed baseband, and the slots are taken apart in code. Each conversion takes twelve clock cycles of 2.4 MHz, two of them tracking. The conversion controller is also the slot sequencer. Its modulo-four ring counter drives the four antenna enables, every dwell spends one conversion on blanking and one on a kept code, and every kept code carries a tag naming its antenna, so each antenna is sampled at 25 kS/s. The same converter also serves two antennas or one (then every conversion is kept, at 200 kS/s), and stops in a standby mode with its registers' clocks gated.

The input is sampled on the top plates of two binary cap_cmim arrays of 511 switched units a side (256C down to 1C) with monotonic switching. There is no terminating unit: the top plate's own parasitic stands in for it. Each side also has a late node, which carries 1, 1/2, 1/4 and 0.135 of a unit driven with bits 8 to 5, and the comparator's input. The late node is held at avdd while tracking and joins the top plate through a transmission gate about a nanosecond after the sampling instant, so its weight adds to the upper bits without being charged to the input. This cancels the gain error that the top plate's parasitic would otherwise leave. The comparator is a StrongARM latch with a PMOS input pair, because its common mode falls from 0.6 V to about 0.2 V during a conversion, followed by an SR latch of input inverters and a cross-coupled NAND pair. A keeper of tens of nA defines its tail in every phase, and a slow two-inverter buffer clocks it, so no edge inside it is faster than a few hundred ps. Every analog leaf is drawn in Magic and simulated from its extraction. The logic is synthesisable SystemVerilog on sg13g2_stdcell and is co-simulated with the transistors through ngspice d_cosim and Verilator. Every net between the logic and an analog block passes a kit stdcell simulated as transistors.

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
| rst_n | in | reset, active low and asserted asynchronously; it also holds tracking and comparator reset in the boundary cells. Its release passes a two-flop synchronizer, and with en high the first conversion starts at the third rising edge of clk after it |
| en | in | 1 runs, 0 standby. Asynchronous, through a two-flop synchronizer on the free clock. Read at the c3 edge of a kept conversion while running, and at every clock edge in standby |
| ant_count[1:0] | in | antennas in use: 00 four (as after reset), 01 two, 10 one, 11 read as four. Synchronous to clk, read only at the c3 edge of a kept conversion |
| code[9:0] | out | offset binary, 512 for an input just above 0 V. Held from one kept conversion to the next, through standby too; 0 after reset |
| tag[1:0] | out | antenna of the code, captured at its sampling edge; always 0 with one antenna |
| ant_en[3:0] | out | one-hot antenna enables; antenna 0 after reset, in standby and with one antenna |
| valid | out | high for one clock when code and tag are new; low in standby |
| avdd, dvdd | supply | 1.08 V to 1.32 V, analog and logic |
| avss, dvss | ground | |

A conversion takes 12 clock cycles, two of them tracking. A dwell is one blanking and one kept conversion (10 us), and a frame is four dwells, so each antenna is sampled at 25 kS/s.

The converter reads ant_count and en only at the c3 edge of a kept conversion, where the next antenna is chosen, so whatever they do between readings, every antenna is enabled 11 cycles before its blanking sample and 23 before its kept one, and no kept code is lost or mislabelled.

| mode | ant_count, en | sequence | per antenna |
|---|---|---|---|
| four antennas | 00 or 11, 1 | antennas 0, 1, 2, 3, a blanking and a kept conversion each | 25 kS/s |
| two antennas | 01, 1 | antennas 0 and 1 in turn, a blanking and a kept conversion each | 50 kS/s |
| one antenna | 10, 1 | antenna 0 only, every conversion kept with tag 0 | 200 kS/s |
| standby | any, 0 | stops after the kept code in progress: track high, comparator in reset, valid low, antenna 0 enabled, code and tag held, the conversion registers' clock gated | none |

A change of count, and a return from standby, enables antenna 0 and starts with a blanking conversion. In standby the en synchronizer still samples on every clock edge, and the first conversion starts at the third rising edge of clk after en rises, as after a reset.

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), holds every row at every corner with its run, the power, the model and its error terms, the drawn blocks and the curves. The summary below comes from one run of `.ci/run` in a fresh clone of commit 08c548d (`signoff run` on every configuration, 2257 s of wall time on 8 cores). "Extracted leaves" means every analog leaf drawn in Magic and simulated from its extraction (the sampling gate from the project's own extraction, see the pending list), with estimated wire loads on the nets between the leaves and the boundary stdcells from the kit's SPICE netlists. "Extracted block" is a leaf alone in its own configuration. Model rows are figures of the real-number model, characterized on the extracted leaves at the same corner and seed.

| row | limit | tt | slow_hot | slow_cold | fast_hot | bench, netlist |
|---|---|---|---|---|---|---|
| four-slot code error (codes 961, 67, 602, 381) | 3 LSB | 0 | 1 | 1 | 0 | slots4, extracted leaves |
| four-slot code error, ff at 1.08 V and 85 C | 3 LSB | | | | 0 | slots4, extracted leaves |
| four-slot code error near the ends (codes 1011, 12, 541, 482) | 3 LSB (1 stretch) | 0 | 0 | 0 | 0 | slots4_ends, extracted leaves |
| overrange then zero (+0.85 V, +0.78 mV, -0.85 V, -0.78 mV) | 3 LSB | 0 | 0 | 0 | 0 | overrange, extracted leaves |
| tag and sequence errors | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | slots4, extracted leaves |
| slot memory | 0.78 mV | 0.00004 | 0.0038 | 0.0151 | 0.00002 | memory, extracted leaves |
| slot memory between consecutive conversions, one antenna | 0.78 mV | 0.00008 | 0.0043 | 0.0164 | 0.00003 | memory_one, extracted leaves |
| codes, tags and sequence after a count change from two antennas to four | 3 LSB, 0, 0 | 0, 0, 0 | | | | count_change, extracted leaves |
| analog power in standby, clock running (own stretch target) | 0.1 uW | 0.001 | 0.001 | 0.0001 | 0.069 | standby, extracted leaves |
| analog power (avdd and vref) | 5 uW | 1.38 | | | | slots4, extracted leaves |
| comparator noise at 0.2 V, an estimate from .noise | 0.6 mV rms | 0.27 | 0.28 | 0.19 | 0.35 | comparator_noise, extracted comparator |
| largest DNL, 16 seeds | 0.9 LSB | 0.49 | | | | model_dnl, model |
| SNDR of the worst antenna, 10.004 kHz at -1 dBFS | 54 dB (56 stretch) | 58.76 | 58.69 | 58.87 | 58.06 | model, model |
| model against transistors, four-slot codes | 2 LSB | 0 | 1 | 1 | 0 | model, model and extracted leaves |
| gain error, C_samp against the full-scale weight | 0.3% (0.2 stretch) | 0.049 | 0.020 | 0.021 | 0.120 | topplate_cap, extracted leaves |
| gain and offset error from the end codes (stretch) | 0.3%, 4 LSB | 0, 0 | 0, 0 | 0, 0 | 0, 0 | slots4_ends, extracted leaves |
| converter offset, 30 seeds (stretch) | 4 LSB | 0.04 to 4.36 | | | | offset, extracted leaves |
| first decision, 0.4 mV after the opposite decision | 150 ns | 32.2 | 79.3 | 140.1 | 18.9 | decision, extracted comparator and latch |
| logic bench failures, modes and changes at every cycle of a dwell included | 0 | 0 of 52,831 checks | | | | rtl_bench, model |
| unknown outputs after reset, 27 release phases | 0 | 0 | | | | rtl_reset, RTL and routed netlist |
| setup and hold slack, 5% derate | 0 ns | slow 9.72 and 0.32, fast 9.88 and 0.10 | | | | flow, routed sar_ctrl |
| clock-gate setup and hold slack | 0 ns | slow 414.4 and 0.32, fast 415.6 and 0.10 | | | | flow, routed sar_ctrl |
| logic power, four antennas at 2.4 MHz, typical Liberty (own row) | 4 uW | 3.80 | | | | flow, routed sar_ctrl |
| logic power in standby, clock running (stretch) | 0.55 uW | 0.76 | | | | flow, routed sar_ctrl |
| routing DRC, antenna and unrouted nets | 0 | 0 | | | | flow, routed sar_ctrl |

The drawn leaves alone, each in its own configuration of kind analog (extracted block):

| block | area | DRC, LVS | own row, limit | tt | slow_hot | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| cdac | 31,797 um2 | 0 errors, 1022 units match | array_dnl, 0.9 LSB, 16 seeds | 0.20 worst | | | |
| comparator | 1,126 um2 | 0 errors, match | systematic offset, 0.39 mV | 0.113 | 0.090 | 0.044 | 0.188 |
| sample_tg | 98 um2 | 0 errors, LVS open (isolbox) | injection of two gates, 0.3 LSB | 0.120 | 0.039 | 0.050 | 0.225 |
| cdac_driver | 1,212 um2 | 0 errors, match | bit-8 pull-up tau, 15 ns | 8.22 | 12.11 | 14.05 | 5.08 |
| sr_latch | 155 um2 | 0 errors, match | input load imbalance, 5% | 0.0001 | 0.0002 | 0.00001 | 0.0001 |
| late_join | 464 um2 | 0 errors, match | join gates' top side, 3.5 fF | 2.30 | 2.38 | 2.35 | 2.24 |

The planted faults are caught: the sampling PMOS driven by track, drawn alike in the gate's schematic and layout, fails slot_memory; half of the comparator's input device M1 with its drain on the tail, in the comparator's layout, fails dnl; bits 6 and 7 exchanged in the array fail LVS of cdac; one half of a latch NMOS gated by the wrong output fails LVS of comparator; the tag taken from ant_en at the output edge fails logic_bench, and so does a new antenna count applied at the next edge instead of at the kept c3 edge.

The late weights design the gain error out: -0.02% to +0.12% against 0.3% on Magic's extraction, which is the sign-off's. KLayout-PEX's 2.5D engine (`make kpex`) puts 16.7 fF more on the array's top plate, which would read about 0.2% higher, 0.32% at fast_hot (doc/failures/gain_error_over_target.md). The converter runs to its end at the fast corners and the three crossings with the solver's tolerance moved both ways and the clock shifted by 5 ps (`make perturbation`, doc/crossings.md). The pending list holds the array's top-plate budget, the sampling gate's LVS (signoff cannot read the kit's isolbox), the boundary stdcells' layouts, two stretch figures of the comparator's offset, the logic's standby power (0.76 uW against a 0.55 uW stretch row), and the work that is not built yet (the assembled core, eight antennas, the reference buffer).

The Walden figure is 9.7 fJ per conversion step at tt for the analog core and 36.5 fJ with the logic, and 13.9 and 50.4 fJ at fast_hot, the worst corner, from the CI run of commit 08c548d: the model's SNDR, the analog power of slots4 on the extracted leaves, and the logic power of the flow on the routed sar_ctrl (datasheet, Power).

![four slots at tt](doc/slots4_tt.png)

The four-slot run at tt from the CI run of slots4 (extracted array, co-simulated logic). Each dwell holds a blanking and a kept conversion, and the enables rotate one cycle after the kept sample.

## Set-up and use

Both commands build everything from source (xschem netlists, the Verilator co-simulation library, the drawn array and the Verilator model) on a machine that has the tools below.

| command | does |
|---|---|
| `make slots4` | the main job: the whole converter converting four slots at tt, printing the kept codes and tags |
| `make test` | the tests of the project's measurement code, the logic testbench and the port comparison of sar_ctrl with its reference in Icarus, then `signoff run` whole on each configuration in `signoff/`, then the pending list |

`.ci/run` installs what CI needs (pytest and NumPy from PyPI, Icarus Verilog from Debian where it is missing), calls `make test` and prints its own wall time. `signoff run` spreads each configuration's benches, corners, seeds and faults over the machine's cores. The configurations run one after the other: each drawn leaf's takes 5 to 15 s, and the converter's about 26 minutes on 8 cores. Its longest runs are the model bench (up to 5.4 minutes a corner, a transistor four-slot run included), slots4 (up to 4.3 minutes a corner), and slots4_ends and overrange (up to 3.2 minutes a corner each), and its faults rerun model_dnl's 16 seeds, slot_memory and rtl_bench. `make test` prints the time of every bench.

| other command | does |
|---|---|
| `make layout` | the GDS of every drawn leaf from its Magic script `layout/BLOCK.tcl`, and the project's own extraction of the sampling gate |
| `make layout_plot` | redraws the layout plots of the array and of the other leaves from the built GDS |
| `make crossings_config` | a probe configuration with the three crossings of supply, temperature and passives as corners, for `signoff sim` |
| `make perturbation` | slots4_ends and overrange at fast_hot and the three crossings, each as CI runs it, at reltol 2e-4 and 5e-5 and with the clock 5 ps later (32 runs, about 18 minutes on 8 cores), judged by every run reaching its end; the table is in `doc/crossings.md` |
| `make kpex` | a second capacitance extraction of the drawn array and the sampling gate with KLayout-PEX's 2.5D engine, in a Python 3.12 venv that it makes (about 100 s) |
| `make slots4_tolerance` | slots4 at TOLERANCE_CORNER (tt) with the default charge tolerance and with 1e-16, timed |
| `make plots` | draws the datasheet's curves from the folder of the last `make test`, installing matplotlib where it is missing |
| `make model` | the chip-level model in Verilator, which the model benches run |
| `make flow`, `make rtl_reset` | the stock OpenROAD flow of sar_ctrl with its power in use and in standby, and the reset test with its own routed netlist |
| `make rtl_equiv`, `make rtl_equiv_verilator` | sar_ctrl against its reference (`tb/sar_ctrl_ref.sv`) at every output before every clock edge, under 200,000 cycles of random resets, enables, counts and decisions, in Icarus or in Verilator |

The project needs these tools: ngspice 45 with d_cosim and vlnggen, xschem, Magic, Netgen, KLayout with its Python module, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells (sample_tg, cdac, cdac_driver, comparator, sr_latch, late_join) with symbols, and the generators of the two large schematics |
| `spice/` | `sar_core.spice` with its estimated wire loads, one section per block, and `ortolan_slot.spice`, the converter with the logic in co-simulation |
| `layout/` | one Magic script a drawn leaf (cdac, comparator, sample_tg, cdac_driver, sr_latch, late_join) with their shared drawing helpers in `lib/`, the flat extraction script of the gate, their make rules, and the second extraction (`kpex.mk`, `kpex_caps.py`) |
| `rtl/` | `sar_ctrl.sv` with its clock gate (`clock_gate.sv`, the kit's sg13g2_lgcp_1 in synthesis) and its bottom-plate bit (`decision_bit.sv`), the co-simulation wrapper and its make rules |
| `model/` | the real-number model of the analog core and the chip-level model around sar_ctrl, their characterization, and the model benches with their SNDR and code-density measurements |
| `tb/` | the Icarus testbench of sar_ctrl, the logic bench around the model (rtl_bench), the port comparison with its reference, the reset test and the activity run of the flow |
| `flow/` | the stock OpenROAD flow of sar_ctrl: configuration, constraints, the script that runs it and reads its reports |
| `benches/` | ngspice decks, their Python readers, and the generator of the front-end decks |
| `signoff/` | the configuration of the converter, one of kind analog for each drawn leaf, the locked limits and the pending list |
| `tests/` | tests of the measurement code, and the planted faults under `tests/faults/` |
| `doc/` | the datasheet, the design review, the runs at the crossings, the mode benches' runs off the corners, the logic's power attempts, the notes on design failures under `doc/failures/`, and the plots with `plots.py` and `layout_plot.py`, which draw them |
