# slots4 starts from a transient operating point

## What failed

signoff notes at every corner that the operating point of slots4 converged only through ngspice's transient fallback. The run log shows dynamic gmin, true gmin and source stepping failing in turn.

## Cause

Before the first event, the co-simulated logic shows its initial outputs, all zero. With track low the top plates have no DC path, and with cmp_clk low the comparator sits in evaluation with equal inputs, beside an SR latch that has no preferred state.

## Fix

sar_ctrl now forces track high and the comparator clock high while rst_n is low, directly and not through a flop, so from the first clock edge under reset the array tracks and the comparator is in reset. The DC point itself still falls back, because d_cosim gives its outputs only after the first event. The run is judged from reset onwards and the first conversion starts at 933 ns, so the start-up state does not reach a kept code: the four codes and tags were right at every corner in the CI run. Starting the SR latch with an initial condition, as the offset search does, is the next step.
