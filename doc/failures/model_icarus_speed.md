# Model too slow in Icarus for a spectrum

## What failed

The first cut of the chip-level model ran in Icarus at about 1.5 s for each millisecond of simulated time with the mixer stepped every 5 ns. A record of 4096 kept samples an antenna is 164 ms, which came to some four minutes a run, and the model bench runs the tone ten times at each corner.

## Cause

Two things. The mixer and the tracking loop were stepped through the whole conversion, although the gates conduct only in c0 and c1. And every step went through automatic functions for each of the 18 bottom plates, which vvp evaluates slowly.

## Fix

- The testbench steps the mixer only while the core tracks and otherwise waits for the next tracking window or a change of antenna. The values at the sampling instants are those of a mixer stepped throughout.
- The core model folds the bottom plates into its anchor once they have settled and then skips them.
- The model bench and model_dnl run the model built by Verilator (`make model`), which takes 4.6 s for a tone record. Icarus gives the same kept codes on the same parameters and seed (compared on 256 kept codes of a tone), and rtl_bench, which needs four-state outputs and `force`, still runs in Icarus on a 2 ms schedule.
