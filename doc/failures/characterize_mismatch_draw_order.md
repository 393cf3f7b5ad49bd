# Mismatch draws of the characterization differed from the converter's

## What failed

The first comparator deck of the characterization, with the comparator as its first instance, gave a device of another draw than the converter at the same seed. At tt, seed 1, the input PMOS XM1 had delvto -0.46 mV in that deck and 2.46 mV once a single sg13g2_buf_2 stood before it. The model parameters of one sample would then have described a gate, an array and a comparator that never sat together in one converter.

## Cause

The kit's mismatch models draw with agauss in each device line, and ngspice evaluates them in the order of the instance lines of the flattened deck. What follows the block under test does not matter, but every device before it shifts its draw. sar_core places the gates, the array, the drivers, the comparator and the latch in that order, and spice/ortolan_slot.spice puts sar_core first.

## Fix

Every deck of model/characterize.py places the project's blocks in sar_core's order. A deck that tests a later block first instantiates the earlier ones with all ports on ground, so they take their draw and nothing else. With this, XM1 of the comparator deck and xcore.xcomparator.xm1 of a sar_core deck read the same delvto (-1.239 mV at seed 1). The cost is the grounded array and drivers in the comparator decks, about 2.7 times the time of a comparator pass alone.

As a check of the whole comparator deck, benches/offset.sp was copied with its core moved before the boundary cells (build/characterize/offset_aligned.sp). At tt it gave 1.44 mV and 3.19 mV at seeds 1 and 2 (125 uV bins), against 1.48 mV and 3.23 mV from the characterization.

## Left open

benches/offset.sp places its 20 boundary cells before the core, so its offset row measures a comparator of another draw than slots4 at the same seed. At seeds 1 and 2 it reads -2.94 mV and -8.19 mV, where the same converter with the core first reads 1.44 mV and 3.19 mV. Both are valid samples, but the model and the offset row cannot be compared seed by seed until the core comes first there. That file is not ours, so this is reported only.

## Runs

build/characterize/scratch/drawx.sp and drawy.sp (delvto of both orders), `signoff sim build/characterize/probe.toml offset_aligned --corner tt --samples 2 -j 1`, and `signoff sim signoff/ortolan_slot.toml offset --corner tt --samples 2 -j 1`.
