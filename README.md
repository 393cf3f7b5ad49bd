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

Every figure below comes from the schematic (xschem leaf cells, estimated wire loads, nominal devices unless a seed is named). Nothing is drawn or extracted yet. All of them are from one `signoff run signoff/ortolan_slot.toml` through `.ci/run` in a fresh clone, which ended SIGNOFF OPEN, and agree with the `signoff sim` runs of each bench made while designing.

| row | limit | tt | slow_hot | slow_cold | fast_hot | source |
|---|---|---|---|---|---|---|
| four-slot code error (codes 961, 67, 602, 381) | 3 LSB | 2 | 1 | 1 | 2 | slots4, schematic |
| kept codes | | 962, 65, 602, 381 | 962, 66, 602, 381 | 962, 66, 602, 381 | 963, 65, 602, 381 | slots4, schematic |
| tag errors | 0 | 0 | 0 | 0 | 0 | slots4, schematic |
| sequence errors | 0 | 0 | 0 | 0 | 0 | slots4, schematic |
| analog power (avdd and vref) | 5 uW | 1.00 | 0.98 | 0.96 | 1.11 | slots4, schematic |
| boundary stdcell power (dvdd) | printed | 0.18 | 0.14 | 0.13 | 0.58 | slots4, schematic |
| slot memory | 0.78 mV | 0.00003 | 0.0023 | 0.013 | 0.00001 | memory, schematic |
| comparator noise at 0.2 V common mode, an estimate from .noise | 0.6 mV rms | 0.27 | 0.28 | 0.20 | 0.34 | comparator_noise, schematic |
| first decision, 0.4 mV beyond the offset after the opposite decision | 150 ns | 17.8 | 42.0 | 85.4 | 10.0 | decision, schematic |
| converter offset, nominal devices (stretch) | 4 LSB | 0.04 | | | | offset, schematic |
| converter offset, 30 seeds (stretch) | 4 LSB | 0.04 to 4.6, one seed over | | | | offset, schematic with mismatch |

The dvdd figure holds only the boundary stdcells and the bridges' loads. The logic itself runs in Verilator and draws no power in the simulation.

![four slots at tt](doc/slots4_tt.png)

The four-slot run at tt (schematic, `make plots`, which reruns slots4 at tt and draws this from its table). Each dwell holds a blanking and a kept conversion, and the enables rotate one cycle after the kept sample.

![Ron of sample_tg](doc/ron_sweep.png)

On-resistance of one sampling gate against input voltage at the four corners (schematic, ron_sweep through `make plots`). The peak near the 0.6 V common mode at slow_cold is the dead zone that sets the gate's length and width.

Rows not built yet stand in `signoff/pending` with their reasons: the DNL, SNDR and model-agreement rows need the real-number model, the logic rows need the logic bench, the reset test and the OpenROAD flow, and the drawn array has its own configuration to come. The offset stretch row runs at 30 mismatch seeds in CI. The four-slot run keeps the simulator's default charge tolerance, which is listed as open in `signoff/pending` (see `doc/failures/slots4_step_control.md`).

## Set-up and use

Both commands build everything from source (xschem netlists, the Verilator co-simulation library) on a machine that has the tools below.

| command | does |
|---|---|
| `make slots4` | the main job: the whole converter converting four slots at tt, printing the kept codes and tags |
| `make test` | the tests of the project's measurement code, the logic testbench in Icarus, then `signoff run` whole on each configuration in `signoff/`, then the pending list |

`.ci/run` installs what CI needs (pytest and NumPy from PyPI, Icarus Verilog from Debian where it is missing) and calls `make test`.

The project needs these tools: ngspice 45 with d_cosim and vlnggen, xschem, Verilator, Icarus Verilog, Yosys, Python 3 with NumPy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells (sample_tg, cdac, cdac_driver, comparator, sr_latch) with symbols, and the generators of the two large schematics |
| `spice/` | `sar_core.spice` with its estimated wire loads, one section per block, and `ortolan_slot.spice`, the converter with the logic in co-simulation |
| `rtl/` | `sar_ctrl.sv`, the co-simulation wrapper and its make rules |
| `tb/` | the Icarus testbench of sar_ctrl |
| `benches/` | ngspice decks, their Python readers, and the generator of the front-end decks |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code |
| `doc/` | the design review, the notes on design failures under `doc/failures/`, and the plots with `plots.py`, which draws them |
