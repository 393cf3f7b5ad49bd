# Logic power of sar_ctrl

sar_ctrl now draws 3.80 uW at 2.4 MHz in four-antenna use, routed, at typical Liberty with the switching of a gate-level run of the routed netlist (`make flow` on commit 9cc1769, and the same figure in the clean-clone CI run of 08c548d). That is below the 4 uW target of R4-3 and B-4. Before clock gating it drew 10.0 uW, and the first gated version 5.2 uW. The attempts below were run before the one-antenna reload started a blanking conversion (one more comparison on the ring's enable), and after that change the same flow gives 3.80 uW with 193 cells, against 3.66 uW with 191.

## Clock structure

Every register sits behind the kit's clock gate (sg13g2_lgcp_1) on exactly the edges where it may load. Gates hang below other gates, so a gate that passes few edges costs little, because its own latch only sees the edges of the gate above it. The free clock reaches only the two synchronizers, the run gate and the comparator clock's OR gate.

| clock | gate enable | edges passed in a conversion | flip-flops |
|---|---|---|---|
| clk | free | 12 | 4 (reset and en synchronizers) |
| gate_run | en_s, running, or valid still high | 12, none in standby | 4 (cycle counter) |
| gate_phase, below gate_run | c11, c0, c1, IDLE | 3 | 3 (track_q, valid, kept) |
| gate_word, below gate_phase | c11 of a kept conversion | 0.5 | 12 (code, tag) |
| gate_early, below gate_run | c2..c6 | 5 | none |
| gate_late, below gate_run | c7..c10 | 4 | none |
| gate_ring, below gate_early | c2 of a kept conversion | 0.5 | 10 (ring, count, stop, blank_next, sample tag) |
| bits[k]_gate, below gate_early (k = 8..4) or gate_late (k = 3..0) | the cycle of decision k | 1 | 2 (dp[k], dn[k]) |

The flow counts these from the routed netlist (51 flip-flops, 15 gates). Only 8 flip-flops now clock on every edge.

Three changes to the registers themselves made this possible:

- dp and dn no longer take a clock edge at the end of c11 to clear. Their reset pin is driven by `rst_sync_n && !track_q`, so they clear while track_q is high (c0, c1, IDLE and reset). track_q comes straight from a flip-flop, so the clear cannot glitch, and it is released at the edge ending c1, which clocks no bit. Each bit then loads cmp (and !cmp) at its decision edge alone, with no multiplexer in front of it.
- The cycle counter steps through a cyclic Gray code (c0 = 0000 through c11 = 1000, IDLE = 0100), so exactly one of its flip-flops toggles at an edge instead of 22 toggles in 12 edges. The unused codes x10x read as stopped, as codes 12 to 15 did before.
- The sample tag loads at the ring's edge (the kept c3 edge) from the ring's value before that edge. The ring moves only there, so this is the same antenna that the c1 edge used to take, and two flip-flops leave the phase clock.

Every gate also passes the clock while the synchronized reset is low, so the co-simulation's reset from time zero still takes effect.

## Results

Figures of `make flow` of attempt 6, before the one-antenna reload change, four-antenna use (the datasheet gives those of the CI run):

| figure | value |
|---|---|
| logic_power_uw | 3.659 |
| standby_power_uw | 0.756 |
| leakage_uw (in standby) | 0.054 |
| icg_setup_slack_slow_ns / fast | 414.926 / 415.822 |
| icg_hold_slack_slow_ns / fast | 0.322 / 0.100 |
| setup_slack_slow_ns / fast | 9.715 / 9.882 |
| hold_slack_slow_ns / fast | 0.322 / 0.100 |
| violations | 0 |
| cells, cell area | 191, 4231 um2 |

The worst hold slack of the block is now that of a bit's gate enable. Its clock arrives through two gates, while the enable starts at the counter behind one. Hold repair holds it at the 0.1 ns margin.

Breakdown per instance (report_power -instances with the same activity):

| group | cells | power (uW) |
|---|---|---|
| synchronizer flip-flops | 4 | 0.603 |
| cycle counter | 4 | 0.704 |
| dp and dn flip-flops | 18 | 0.557 |
| phase, word and ring flip-flops | 25 | 0.346 |
| clock gates | 15 | 0.833 |
| root clock buffer | 1 | 0.115 |
| hold buffers | 33 | 0.092 |
| other combinational cells | | 0.408 |
| total | | 3.659 |

Of the gates, gate_run takes 0.201 uW, 0.129 uW of it in switching the clk_run net (about 37 fF). gate_early and gate_late take 0.116 and 0.085 uW, gate_phase 0.075 uW, the nine bit gates 0.30 uW together and the word and ring gates 0.055 uW. The combinational figure includes 0.084 uW in the OR gate that drives cmp_clk into the comparator's 15 fF.

In standby with the clock running, the logic draws leakage plus 0.70 uW. The plan expected about 0.5 uW, but the four synchronizer flip-flops alone take 0.60 uW at 2.4 MHz, and the root clock buffer and the run gate's clock pin add the rest. The synchronizers stay on the free clock by the architecture's choice, so this is the floor of that choice.

## Attempts

Attempts 1 to 3 are the runs before this work. The committed state of attempt 3 gave 5.44 uW when rerun here with the same flow.

| attempt | change | logic power (uW) |
|---|---|---|
| 1 | one gate per decision bit, run, phase, word and ring gates, stock clock tree | 10.15 |
| 2 | CTS without insertion delay, buf_1 tree, buf_2 root | 5.82 |
| 3 | decision bits in three gated groups of three, CTS on the free clock only | 5.20 (5.44 rerun) |
| 4 | bits cleared through track_q, one gate per bit below three group gates, picks read from one or two counter bits, Gray counter | 4.37 |
| 5 | 4, with the free clock from one root buf_1 (leaf buffers and dummy load removed) and the ports not buffered | 4.08 |
| 5b | 4, with CORE_UTILIZATION 50 and PLACE_DENSITY 0.8 | 4.33 |
| 6 | 5, with two group gates, exact picks, the word gate below the phase gate, the ring gate below the early gate and the sample tag on the ring clock | 3.66 (kept; 3.80 with the one-antenna reload) |
| 6b | 6, with CORE_UTILIZATION 50 and PLACE_DENSITY 0.8 | 3.67 |
| 6c | 6, with HOLD_SLACK_MARGIN 0.05 | 3.61 |
| 7 | 6, with the counter split into a low Gray half on every edge and a high half behind a gate of its own | 3.80 |

Notes on the attempts:

- In attempt 4 each bit's gate read its pick from one or two counter bits, because the pick only matters at its group's edges. But the gate's latch is transparent whenever the group clock is low, so every toggle of those counter bits switched it. A bit gate whose pick toggled six times a conversion took 0.058 uW, one whose pick toggled twice 0.028 uW. Exact picks toggle twice (see doc/failures/clock_gate_enable_toggles.md).
- Two groups instead of three take one gate off clk_run. Each bit gate then sees four or five edges instead of three, which by estimate costs less than the third group gate.
- Placement density and utilization barely matter at this size, so the defaults stay.
- A hold margin of 0.05 ns saves nine hold buffers (0.05 uW) but leaves 0.066 ns of hold slack at the fast corner. The margin stays at 0.1 ns.
- The split counter of attempt 7 took 0.19 uW off the counter's flip-flops, but its new gate drew 0.087 uW, the other gates 0.09 uW more and the decode logic 0.12 uW more. The high half changes some 0.2 ns after the low half, because it is clocked behind one more gate, so the decodes of the whole count pass through codes in between. Those pulses reach the gates' latches while they are transparent. Attempt 6 stays.
- Removing the port buffers is possible because every output goes to a buffer or gate input of the analog core at the boundary (the SDC's 15 fF load), and every input comes from one.

## dn keeps its flip-flops

dn[k] could follow as `decided_k && !dp[k]`, where decided_k is decoded from the counter. At a decision with cmp high, decided_k rises while dp[k] rises too, so dn[k] is free of glitches only if dp[k] is always faster. In the routed netlist it is slower, because the counter is clocked behind one gate and the bits behind three:

| corner | counter Q rises (ns after clk) | dp Q rises (ns after clk) |
|---|---|---|
| fast | 0.40 to 0.46 | 0.57 to 0.66 |
| slow | 0.94 to 1.08 | 1.34 to 1.55 |

Even before its decode gate, decided_k would lead dp[k] by 0.1 to 0.6 ns, and dn[k] would pulse high for about that long at every decision that sets dp[k]. The nine dn flip-flops therefore stay. They cost about 0.28 uW.

## Checks

`make rtl_equiv` compares every output of sar_ctrl with the reference (tb/sar_ctrl_ref.sv, the RTL of commit cf68d1d with renamed modules) 1 ns before every rising and falling clock edge. Over 200,000 cycles with seed 1, the random stimulus gives rst_n pulses at arbitrary phases (224), en changes anywhere clear of an edge (456 rises, 11,771 cycles in standby), ant_count changes after rising edges (1,357) and cmp moving in both halves of the cycle. The run gives 9,322 valid codes and 401,120 compared samples, with no mismatch and no unknown output. The target fails when any of the coverage counts is zero. `make rtl_equiv_verilator` runs the same comparison in Verilator, which runs the logic in the co-simulation, also with no mismatch.

With a planted difference (the run gate's enable without `valid`, so valid stays high into standby), `make rtl_equiv` failed with 20,112 mismatched samples, the first at 12,916 ns.

`make rtl_tb` passes (3,192 checks). `tb/rtl_reset.sh` passes on the RTL and on the routed netlist with its SDF: 0 unknown outputs, 0 reset, start, glitch or standby errors in 27 releases and 117 standby checks on each netlist. The standby part holds en low for a dwell and raises it, and checks that track falls at the fifth edge, that both the blanking and the kept conversion sample antenna 0 and that the kept one alone gives a valid code (961, tag 0). It then pulses rst_n during standby and checks that the converter stays in standby with known outputs until en rises, and starts as before.

## Open points

- Standby draws leakage plus 0.70 uW, not the plan's 0.5 uW, for the reason given above.
- Going lower needs fewer flip-flops on every edge. The four synchronizer flip-flops and the four of the counter take 1.3 uW of the 3.66 uW, and splitting the counter did not pay (attempt 7).
