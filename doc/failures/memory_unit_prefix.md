# Memory figure refused as a unit slip

## What failed

signoff refused `memory_mv = 0.0128` at slow_cold: "seems not to be printed in mV".

## Cause

The figure is correct. With tau near 80 ns the blanking sample settles for more than ten time constants, so memory is about 60 times under its 0.78 mV limit, and signoff reads such a small value as a missing prefix.

## Fix

The memory bench needs `as_printed = ["memory_mv", "memory_pos_mv", "memory_neg_mv"]` in its `[[bench]]` entry of the converter configuration. It is set in the probe configuration of the front end.

## Runs

`signoff sim build/frontend/probe.toml memory --corner slow_cold`.
