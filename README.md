# ortolan-slot

ortolan-slot is a 10-bit, 200 kS/s differential SAR ADC for IHP SG13G2. It is the shared converter of a four-antenna SMILE receiver: one converter samples every antenna slot of the time-multiplexed baseband, and the slots are taken apart in code. Each conversion takes twelve clock cycles of 2.4 MHz, two of them tracking. The conversion controller is also the slot sequencer. Its modulo-four ring counter drives the four antenna enables, every dwell spends one conversion on blanking and one on a kept code, and every kept code carries a tag naming its antenna, so each antenna is sampled at 25 kS/s.

The input is sampled on the top plates of two binary cap_cmim arrays of 512 units a side with monotonic switching. The comparator is a StrongARM latch with a PMOS input pair, because its common mode falls from 0.6 V to about 0.2 V during a conversion, followed by a NOR SR latch. The logic is synthesisable SystemVerilog on sg13g2_stdcell and is co-simulated with the transistors through ngspice d_cosim and Verilator. Every net between the logic and an analog block passes a kit stdcell simulated as transistors.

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
| rst_n | in | reset, active low and asserted asynchronously; it also holds tracking and comparator reset in the boundary cells. sar_ctrl has no release synchronizer yet, so the release must meet the flip-flops' recovery time to clk |
| code[9:0] | out | offset binary, 512 for an input just above 0 V |
| tag[1:0] | out | antenna of the code, captured at its sampling edge |
| ant_en[3:0] | out | one-hot antenna enables |
| valid | out | high for one clock when code and tag are new |
| avdd, dvdd | supply | 1.08 V to 1.32 V, analog and logic |
| avss, dvss | ground | |

A conversion takes 12 clock cycles, two of them tracking. A dwell is one blanking and one kept conversion (10 us), and a frame is four dwells, so each antenna is sampled at 25 kS/s.

## Results

Every figure below comes from one run of `.ci/run` in a fresh clone (`signoff run` on both configurations, 446 s of wall time on 8 cores), which ended SIGNOFF PASS for cdac and SIGNOFF OPEN for ortolan_slot. The netlist column says what was simulated. "Extracted array" means the drawn cdac extracted by Magic with its wiring capacitance, with every other block on its xschem schematic and estimated wire loads. Devices are nominal unless seeds are named.

| row | limit | tt | slow_hot | slow_cold | fast_hot | bench, netlist |
|---|---|---|---|---|---|---|
| four-slot code error (codes 961, 67, 602, 381) | 3 LSB | 3 | 2 | 2 | 3 | slots4, extracted array |
| kept codes | | 964, 64, 603, 380 | 963, 65, 603, 380 | 963, 65, 603, 380 | 964, 64, 603, 380 | slots4, extracted array |
| four-slot code error, ff at 1.08 V and 85 C | 3 LSB | | | | 3 (964, 64, 603, 380) | slots4, extracted array |
| tag errors | 0 | 0 | 0 | 0 | 0 | slots4, extracted array |
| sequence errors | 0 | 0 | 0 | 0 | 0 | slots4, extracted array |
| analog power (avdd and vref) | 5 uW | 1.19 | 1.13 | 1.09 | 1.50 | slots4, extracted array |
| boundary stdcell power (dvdd) | printed | 0.18 | 0.14 | 0.13 | 0.60 | slots4, extracted array |
| slot memory | 0.78 mV | 0.00006 | 0.0039 | 0.0155 | 0.000003 | memory, extracted array |
| comparator noise at 0.2 V common mode, an estimate from .noise | 0.6 mV rms | 0.28 | 0.29 | 0.19 | 0.37 | comparator_noise, schematic |
| first decision, 0.4 mV beyond the offset after the opposite decision | 150 ns | 28.3 | 70.7 | 127.5 | 16.0 | decision, schematic |
| converter offset, 30 seeds (stretch) | 4 LSB | 0.04 to 5.24, one seed over | | | | offset, extracted array with mismatch |
| top-plate Cp/Ctot (plan budget) | 0.33% | 0.60% | 0.55% | 0.54% | 0.67% | topplate_cap, extracted array |
| tracking flatness (plan budget) | 30 ns | 10.7 | 19.2 | 28.5 | 5.4 | ron_sweep, extracted array |
| settling tau after a full-scale slot (plan budget) | 109 ns | 49.3 | 68.0 | 78.1 | 39.5 | tracking_tau, extracted array |
| held differential error at the four-slot inputs (plan budget) | 0.3 LSB | 0.17 | 0.09 | 0.06 | 0.27 | injection, extracted array |
| sigma of the offset drift from 0.6 V to 0.2 V common mode, 10 seeds (plan budget) | 0.39 mV | 0.19 | | | | offset_cm, schematic with mismatch |

The dvdd figure holds only the boundary stdcells and the bridges' loads. The logic itself runs in Verilator and draws no power in the simulation. The four-slot rows are met with no margin left at tt and fast_hot: the gain error of Cp/Ctot puts code 961 about 3 LSB high there. The top-plate parasitic is 49 to 51 fF a side, of which the drawn array gives 32 fF, the sampling gate 10 to 12 fF and the comparator 5 fF (see `doc/failures/topplate_cp_over_budget.md`).

The drawn array alone, from `signoff run signoff/cdac.toml` in the same run (extracted):

| figure | limit | tt | slow_hot | fast_hot |
|---|---|---|---|---|
| DRC errors (KLayout deck) | 0 | 0 | | |
| LVS | match | 1024 devices, 21 ports | | |
| array_dnl, worst of 16 seeds | 0.9 LSB | 0.198 | | |
| Cp,gnd + 2 Cpn a side (plan budget) | 11 fF | 31.7 | 31.7 | 31.7 |
| Cpn, top_p to top_n | | 0 | 0 | 0 |
| coupling of a top plate to the other side's bottom plates (plan budget) | 0.5 fF | 0.057 | 0.057 | 0.057 |
| largest bit weight error, nominal (plan budget) | 0.1 LSB | 0.069 to 0.083 over the corners | | |
| wiring capacitance (signoff's pex) | | 2025 fF | | |
| area | | 31,797 um2 (190 x 170 um) | | |

signoff notes that the capacitors of the cdac configuration were typical in every run, so the three columns differ only where the bench's sources do.

![cdac layout](doc/cdac_layout.png)

The drawn array (`doc/layout_plot.py` from build/layout/cdac.gds): 2 x 512 cap_cmim units of 3.2 um at a 5.1 um pitch, mirrored about a centre column of dummies, inside a one-unit ring of dummies. Top plates join on TopMetal1 over their own side and leave at the top edge, and bottom plates join per bit on Metal4 in the channels and Metal3 buses at the bottom edge.

![four slots at tt](doc/slots4_tt.png)

The four-slot run at tt (extracted array, `make plots`, which reruns slots4 at tt and draws this from its table). Each dwell holds a blanking and a kept conversion, and the enables rotate one cycle after the kept sample.

![Ron of sample_tg](doc/ron_sweep.png)

On-resistance of one sampling gate against input voltage at the four corners (schematic gate, ron_sweep through `make plots`). The peak near the 0.6 V common mode at slow_cold is the dead zone that sets the gate's length and width.

Rows not built yet stand in `signoff/pending` with their reasons: the DNL, SNDR and model-agreement rows need the real-number model, and the logic rows need the logic bench, the reset test and the OpenROAD flow. The plan budgets that are missed (top-plate Cp/Ctot, the array's Cp,gnd + 2 Cpn) and the offset stretch row are listed there with their best figures and attempts, and so is the charge tolerance of the four-slot run (`doc/failures/slots4_step_control.md`). Runs at the crossings of supply, temperature and passives are in `doc/crossings.md`.

## Set-up and use

Both commands build everything from source (xschem netlists, the Verilator co-simulation library) on a machine that has the tools below.

| command | does |
|---|---|
| `make slots4` | the main job: the whole converter converting four slots at tt, printing the kept codes and tags |
| `make test` | the tests of the project's measurement code, the logic testbench in Icarus, then `signoff run` whole on each configuration in `signoff/`, then the pending list |

`.ci/run` installs what CI needs (pytest and NumPy from PyPI, Icarus Verilog from Debian where it is missing), calls `make test` and prints its own wall time. `signoff run` spreads each configuration's benches, corners, seeds and faults over the machine's cores. The two configurations run one after the other, because the array's takes about 15 s (extraction and LVS about a second each), and the converter's takes about 7 minutes on 8 cores, of which slots4 is the longest bench (about 3 minutes a corner). `make test` prints the time of every bench.

| other command | does |
|---|---|
| `make layout` | the drawn array's GDS from `layout/cdac.tcl` |
| `make slots4_tolerance` | slots4 at TOLERANCE_CORNER (tt) with the default charge tolerance and with 1e-16, timed |
| `make plots` | reruns ron_sweep and slots4 at tt and draws the README's plots, installing matplotlib where it is missing |

The project needs these tools: ngspice 45 with d_cosim and vlnggen, xschem, Magic, Netgen, KLayout with its Python module, Verilator, Icarus Verilog, Yosys, Python 3 with NumPy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells (sample_tg, cdac, cdac_driver, comparator, sr_latch) with symbols, and the generators of the two large schematics |
| `spice/` | `sar_core.spice` with its estimated wire loads, one section per block, and `ortolan_slot.spice`, the converter with the logic in co-simulation |
| `layout/` | `cdac.tcl`, the Magic script that draws the DAC unit array, and its make rules |
| `rtl/` | `sar_ctrl.sv`, the co-simulation wrapper and its make rules |
| `tb/` | the Icarus testbench of sar_ctrl |
| `benches/` | ngspice decks, their Python readers, and the generator of the front-end decks |
| `signoff/` | the configurations of the converter and of the drawn array, the locked limits and the pending list |
| `tests/` | tests of the measurement code, and the planted faults under `tests/faults/` |
| `doc/` | the design review, the runs at the crossings, the notes on design failures under `doc/failures/`, and the plots with `plots.py` and `layout_plot.py`, which draw them |
