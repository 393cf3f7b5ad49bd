# Comparator noise bench held a net that did not exist

## What failed

The first comparator_noise run at fast_hot could not find the end of integration. The measure `tend`, taken on the output common mode, found no crossing, and every later figure was void.

## Cause

The deck held the comparator outputs through `xdut.outp` and `xdut.outn`. Those are ports of the subcircuit, so after flattening they are the top-level nets `outp` and `outn`. The names `xdut.outp` and `xdut.outn` created two new floating nets, and the saved output waveforms were flat at 0 V. Internal nets such as `xdut.ip` do exist under that name and were held correctly.

## Fix

Port nets are reached by their top-level names (`outp`, `outn`) and only internal nets by `xdut.NET`. The next run at fast_hot gave a 3.2 ns integration time, a held gm within 1% of the transient gm and a noise estimate.
