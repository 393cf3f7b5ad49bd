# slots4 starts from a transient operating point

## What failed

signoff notes at every corner that the operating point of slots4 converged only through ngspice's transient fallback. The run log shows dynamic gmin, true gmin and source stepping failing in turn.

## Cause

Before the first event, the co-simulated logic shows its initial outputs, all zero. With track low the top plates have no DC path, and with cmp_clk low the comparator sits in evaluation with equal inputs, beside an SR latch that has no preferred state.

## Fix

sar_ctrl now forces track high and the comparator clock high while rst_n is low, directly and not through a flop, so from the first clock edge under reset the array tracks and the comparator is in reset. The DC point itself still falls back, because d_cosim gives its outputs only after the first event. The run is judged from reset onwards and the first conversion starts at 933 ns, so the start-up state does not reach a kept code: the four codes and tags were right at every corner in the CI run. Starting the SR latch with an initial condition, as the offset search does, is the next step.

## Settled

At the crossings (ff at 1.08 V and 85 C with bcs passives, ff at 1.32 V and -40 C with wcs passives) the fallback itself failed with "Too many analog/event-driven solution alternations" at the cmp_n bridge, and at ss, 1.08 V, 85 C with bcs passives it had not left its operating-point passes after 20 minutes. Forcing in the RTL cannot help there, because d_cosim drives its outputs low until the logic's first event.

The forcing therefore moved into the boundary stdcells, which are transistors and act in the operating point. track and cmp_clk leave the logic through sg13g2_nand2b_2 cells with rst_n on their B input (Y = A_N | !rst_n), and cmp enters it through an sg13g2_nand2_1 with rst_n, which holds cmp_n high during reset. The operating point now has the top plates tracking the input, the comparator in reset, and the logic input at a defined level while the SR latch sits at its metastable point. It converges directly, with no fallback note, at tt and at the three crossings, and slots4 read 963, 65, 602 and 381 at every one of them (schematic, `signoff sim` on a probe configuration with the crossing corners).
