# Characterization over its time budget at first

## What failed

The first forms of two runs did not fit 90 s of one core at tt for the whole characterization.

- Comparator offset inside sar_core, plates driven through 1 kohm and `.option chgtol=1e-16`: 4.4 s for one pass with the 18 bit buffers, and 212 s for four passes with the bit inputs tied low. Four common modes need about 30 passes.
- Held error of 21 points in sar_core: with the 18 bit buffers one mid-scale point took 5.2 s against 2.1 s with the bit inputs tied low, `alterparam` and `reset` added 1.6 s a point to reload the circuit, and even without both the sweep took 36 s at tt with reads 200 ns after the track edge.

## Cause

The load time dominates the front end. On one held point 4.3 s of 4.8 s went into evaluating devices, and the 72 transistors of the bit buffers, which hold still, took more than the 98 of the blocks. With the tight charge tolerance every cap_cmim node of the array also enters the step control, and a pass took some 500 time points at 0.1 s each.

## Fix

- The offset search runs on the comparator and latch alone, with the converter's wires, the boundary cell on the clock, the nand2_1 that cmp drives, and each plate loaded with the whole top-plate capacitance that the core run measured at this corner. The blocks before the comparator only take their draw (see characterize_mismatch_draw_order.md). A bracket around the last offset is checked and widened, so a nominal comparator needs 30 passes for four common modes. 0.2 ns steps give the same offsets within one 16 uV step and the same delays within 0.1%.
- The held and DAC decks tie the static bit inputs low directly and keep the boundary cells on track, cmp_clk and the switched bit. The held deck changes its sources with `alter`, so the circuit is loaded once, and reads 150 ns after the edge, where the plate has settled (see characterize_held_clock_polarity.md). The step control collapses again and again in the quiet hold, so the shorter read saves more than its share.

## Result

CPU time of each ngspice run, as model/characterize.py prints it:

| run | tt (s) | slow_cold (s) | fast_hot (s) | tt, seed 1 (s) |
|---|---|---|---|---|
| array (capacitance matrix) | 0.4 | 0.3 | 0.4 | 0.4 |
| core_cap (whole top plate) | 0.7 | 0.8 | 0.8 | 0.8 |
| ron | 0.4 | 0.3 | 0.2 | 0.3 |
| held (21 points) | 22.5 | 22.0 | 19.9 | 29.2 |
| dac (bit 8 down and up) | 5.4 | 4.5 | 2.4 | 8.0 |
| offset (4 common modes, 2 delays) | 20.6 | 24.8 | 23.6 | 24.8 |
| noise | 2.2 | 4.3 | 2.6 | 2.2 |
| all | 52.2 | 57.0 | 49.9 | 65.7 |

The comparator with the planted sizing slip needs 62 search passes, and its characterization takes 79 s at tt.
