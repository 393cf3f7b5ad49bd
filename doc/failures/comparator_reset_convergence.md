# Converter runs stopping at the comparator's reset

## What failed

At the fast corners the converter's transient runs stopped with "timestep too small", at a time that moved with the host, the load and every solver setting. With every leaf drawn, `make perturbation` on the committed circuit before this change stopped all eight runs at ff, 1.32 V, -40 C with wcs passives (slots4_ends and overrange, each as CI runs it, at reltol 2e-4 and 5e-5, and with the clock 5 ps later), between 3.0 and 28.4 us, at xadc.cmp_clk_a or the comparator's outn. Two runs of the same deck on this host stopped at 3.435 us and at 8.435 us.

Every stop fell 1.3 ns after a rising clock edge, on the first step of cmp_clk_a's rise, with the comparator still latched from the decision before (outp at 1.32 V, outn at 0 V, ip, in and the tail at 1.32 V).

## Cause

Runs of slots4_ends at ff, 1.32 V, -40 C, wcs, each changing one thing:

| circuit | result |
|---|---|
| drawn comparator, as committed | stops at 3.435 us, cmp_clk_a |
| schematic comparator, otherwise as committed | runs to its end (codes 1013, 10, 541, 482) |
| drawn comparator on the late node | stops at 3.435 us, cmp_clk_a |
| drawn comparator on the late node, tail keeper of 23 to 101 nA | stops at 4.685 us, outn |
| as above, without the extraction's couplings between signal nets | stops at 5.102 us, cmp_clk_a |
| as above with the couplings, 20 kohm in series with the comparator's clock | runs to its end |
| as above, the comparator clocked through two inverters of W/L 0.3/0.5 um | runs to its end |

So the drawn comparator's extra node capacitance and the 20 ps edge that the boundary stdcell puts on the reset devices and the tail switch together leave the solver no step. The tail, which only leakage held in reset, made it worse but was not the whole cause.

## Fix

Both changes are in the comparator, in its schematic and its layout:

- The tail has a keeper, a thick-oxide PMOS of W/L 0.3/30 um with its gate on avss, which passes tens of nA (23 nA at ss, -40 C to 101 nA at ff, -40 C with the tail at 0.7 V). The comparator's inputs now sit on the late node, which is held at avdd while tracking, so the pair is off then and the keeper pulls the tail to avdd. In reset during a conversion the tail sits one pair Vsg above the inputs.
- The tail switch and the four reset devices take their clock from two inverters of W/L 0.3/0.5 um inside the comparator, whose edges are a few hundred ps, slower than the boundary stdcell's 20 ps and still far inside the 208 ns half cycle.

The perturbation runs after the fix are in doc/crossings.md.

## A second stop, at slow_cold in a clean clone

The first clean-clone CI run after the fix stopped slots4_ends at slow_cold at 41.60 us ("cause unrecorded"), 21 ns after the last strobe, as the SR latch began to flip and cmp_n to rise. The same commit ran through in the work tree. The two runs differed only in the order of the capacitors in the sampling gate's own Magic extraction, which Magic writes in a different order on each run, so the step control met different rounding. The CI run's own netlist stopped again at the same instant when rerun, so the case could be studied:

| change to the CI run's netlist | result |
|---|---|
| none | stops at 41.60 us |
| the boundary stdcells from the kit's SPICE netlists instead of their extracted layouts | runs to its end |
| the logic's input bridges reading 30% and 70% of vdd instead of one threshold at 50% | runs to its end |

Both are kept: the boundary stdcells simulate from the kit's SPICE netlists again (signoff/pending, boundary_cells_layout), and the input bridges of the co-simulation have the two thresholds. The perturbation runs in doc/crossings.md were made again after this change.

## A third stop, and one order for the gate's capacitors

The next clean-clone run stopped slots4_ends at slow_cold again, at 32.90 us at the sampling gate's isolbox diode (xdiso.xdpwdnw), the trouble spot of isolbox_model_timestep.md, once more on another order of the gate's extracted capacitors. The gate's extraction now passes through layout/sort_caps.py, which writes the capacitors in one fixed order, so a run no longer depends on the order Magic happened to write. With that order slots4, slots4_ends, overrange and memory run to their end at slow_cold. The isolbox model's fragility itself is not mended: a change to the circuit around the gate can bring the stop back, and the body node is the first place to look.
