# ortolan-slot

ortolan-slot is a 10-bit, 200 kS/s differential SAR ADC for IHP SG13G2. It is the shared converter of a four-antenna SMILE receiver: one converter samples every antenna slot of the time-multiplexed baseband, and the slots are taken apart in code. Each conversion takes twelve clock cycles of 2.4 MHz, two of them tracking. The conversion controller is also the slot sequencer. Its modulo-four ring counter drives the four antenna enables, every dwell spends one conversion on blanking and one on a kept code, and every kept code carries a tag naming its antenna, so each antenna is sampled at 25 kS/s.

The input is sampled on the top plates of two binary cap_cmim arrays of 511 switched units a side (256C down to 1C) with monotonic switching. There is no terminating unit: the top plate's own parasitic stands in for it. The comparator is a StrongARM latch with a PMOS input pair, because its common mode falls from 0.6 V to about 0.2 V during a conversion, followed by an SR latch of input inverters and a cross-coupled NAND pair. Every analog leaf is drawn in Magic and simulated from its extraction. The logic is synthesisable SystemVerilog on sg13g2_stdcell and is co-simulated with the transistors through ngspice d_cosim and Verilator. Every net between the logic and an analog block passes a kit stdcell simulated as transistors.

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
| rst_n | in | reset, active low and asserted asynchronously; it also holds tracking and comparator reset in the boundary cells. Its release passes a two-flop synchronizer, and the first conversion starts at the third rising edge of clk after it |
| code[9:0] | out | offset binary, 512 for an input just above 0 V |
| tag[1:0] | out | antenna of the code, captured at its sampling edge |
| ant_en[3:0] | out | one-hot antenna enables |
| valid | out | high for one clock when code and tag are new |
| avdd, dvdd | supply | 1.08 V to 1.32 V, analog and logic |
| avss, dvss | ground | |

A conversion takes 12 clock cycles, two of them tracking. A dwell is one blanking and one kept conversion (10 us), and a frame is four dwells, so each antenna is sampled at 25 kS/s.

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), holds every row at every corner with its run, the power, the model and its error terms, and the curves. The summary below comes from one run of `.ci/run` in a fresh clone (`signoff run` on both configurations, 1519 s of wall time on 8 cores), which ended SIGNOFF PASS for both. "Extracted array" means the drawn cdac extracted by Magic with its wiring capacitance, with every other block on its xschem schematic and estimated wire loads. Model rows are figures of the real-number model, characterized on that netlist at the same corner and seed.

| row | limit | tt | slow_hot | slow_cold | fast_hot | bench, netlist |
|---|---|---|---|---|---|---|
| four-slot code error (codes 961, 67, 602, 381) | 3 LSB | 3 | 2 | 2 | 3 | slots4, extracted array |
| four-slot code error, ff at 1.08 V and 85 C | 3 LSB | | | | 3 | slots4, extracted array |
| tag and sequence errors | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | slots4, extracted array |
| slot memory | 0.78 mV | 0.00006 | 0.0039 | 0.0155 | 0.000003 | memory, extracted array |
| analog power (avdd and vref) | 5 uW | 1.19 | | | | slots4, extracted array |
| comparator noise at 0.2 V, an estimate from .noise | 0.6 mV rms | 0.28 | 0.29 | 0.19 | 0.37 | comparator_noise, schematic |
| largest DNL, 16 seeds | 0.9 LSB | 0.47 | | | | model_dnl, model |
| SNDR of the worst antenna, 10.004 kHz at -1 dBFS | 54 dB (56 stretch) | 59.13 | 59.07 | 59.39 | 58.34 | model, model |
| model against transistors, four-slot codes | 2 LSB | 0 | 1 | 1 | 0 | model, model and extracted array |
| converter offset, 30 seeds (stretch) | 4 LSB | 0.04 to 5.24, one seed over | | | | offset, extracted array |
| first decision, 0.4 mV after the opposite decision | 150 ns | 28.3 | 70.7 | 127.5 | 16.0 | decision, schematic |
| logic bench failures | 0 | 0 of 5625 checks | | | | rtl_bench, model |
| unknown outputs after reset, 27 release phases | 0 | 0 | | | | rtl_reset, RTL and routed netlist |
| setup and hold slack, 5% derate | 0 ns | slow 9.61 and 0.38, fast 9.84 and 0.13 | | | | flow, routed sar_ctrl |
| routing DRC, antenna and unrouted nets | 0 | 0 | | | | flow, routed sar_ctrl |

The drawn array alone (`signoff/cdac.toml`, extracted) passes DRC with no error and LVS with 1024 devices, and its own DNL row reads 0.198 LSB at worst over 16 seeds. The four planted faults are caught: the sampling PMOS driven by track fails slot_memory, bits 6 and 7 exchanged in the array fail LVS of cdac, a comparator input device at a tenth of its width fails dnl (54 to 60 LSB), and the tag taken from ant_en at the output edge fails logic_bench.

The four-slot rows are met with no margin left at tt and fast_hot: the top-plate parasitic (Cp/Ctot 0.54% to 0.67% against its 0.33% budget) puts code 961 about 3 LSB high there. That budget, the array's share of it and the offset stretch row stand in `signoff/pending` with their best figures and attempts, and so does the charge tolerance of the four-slot run (`doc/failures/slots4_step_control.md`). Runs at the crossings of supply, temperature and passives are in `doc/crossings.md`.

![four slots at tt](doc/slots4_tt.png)

The four-slot run at tt from the CI run of slots4 (extracted array, co-simulated logic). Each dwell holds a blanking and a kept conversion, and the enables rotate one cycle after the kept sample.

## Set-up and use

Both commands build everything from source (xschem netlists, the Verilator co-simulation library, the drawn array and the Verilator model) on a machine that has the tools below.

| command | does |
|---|---|
| `make slots4` | the main job: the whole converter converting four slots at tt, printing the kept codes and tags |
| `make test` | the tests of the project's measurement code, the logic testbench in Icarus, then `signoff run` whole on each configuration in `signoff/`, then the pending list |

`.ci/run` installs what CI needs (pytest and NumPy from PyPI, Icarus Verilog from Debian where it is missing), calls `make test` and prints its own wall time. `signoff run` spreads each configuration's benches, corners, seeds and faults over the machine's cores. The two configurations run one after the other, because the array's takes about 15 s (extraction and LVS about a second each), and the converter's takes about 25 minutes on 8 cores. Its longest runs are the model bench (up to 4.5 minutes a corner, a transistor four-slot run included) and slots4 (up to 3 minutes a corner), and its faults rerun model_dnl's 16 seeds and rtl_bench. `make test` prints the time of every bench.

| other command | does |
|---|---|
| `make layout` | the drawn array's GDS from `layout/cdac.tcl` |
| `make slots4_tolerance` | slots4 at TOLERANCE_CORNER (tt) with the default charge tolerance and with 1e-16, timed |
| `make plots` | draws the datasheet's curves from the folder of the last `make test`, installing matplotlib where it is missing |
| `make model` | the chip-level model in Verilator, which the model benches run |
| `make flow`, `make rtl_reset` | the stock OpenROAD flow of sar_ctrl, and the reset test with its own routed netlist |

The project needs these tools: ngspice 45 with d_cosim and vlnggen, xschem, Magic, Netgen, KLayout with its Python module, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells (sample_tg, cdac, cdac_driver, comparator, sr_latch) with symbols, and the generators of the two large schematics |
| `spice/` | `sar_core.spice` with its estimated wire loads, one section per block, and `ortolan_slot.spice`, the converter with the logic in co-simulation |
| `layout/` | `cdac.tcl`, the Magic script that draws the DAC unit array, and its make rules |
| `rtl/` | `sar_ctrl.sv`, the co-simulation wrapper and its make rules |
| `model/` | the real-number model of the analog core and the chip-level model around sar_ctrl, their characterization, and the model benches with their SNDR and code-density measurements |
| `tb/` | the Icarus testbench of sar_ctrl, the logic bench around the model (rtl_bench), the reset test and the activity run of the flow |
| `flow/` | the stock OpenROAD flow of sar_ctrl: configuration, constraints, the script that runs it and reads its reports |
| `benches/` | ngspice decks, their Python readers, and the generator of the front-end decks |
| `signoff/` | the configurations of the converter and of the drawn array, the locked limits and the pending list |
| `tests/` | tests of the measurement code, and the planted faults under `tests/faults/` |
| `doc/` | the datasheet, the design review, the runs at the crossings, the notes on design failures under `doc/failures/`, and the plots with `plots.py` and `layout_plot.py`, which draw them |
