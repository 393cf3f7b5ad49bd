# KLU much slower than the default solver on the front end

## What failed

The tracking-step deck with `option klu` had not finished after 10 minutes of one core. The same deck with the default sparse solver finishes in 34 s.

## Cause

Not analysed. Every cap_cmim instance carries its own series-resistor node, so the array adds about 1000 nodes with few distinct neighbours.

## Fix

The front-end benches use the default solver. The run was stopped by its process group.

## Runs

`fe_tau_klu` (scratch copy of `tracking_tau` with `option klu`) at slow_cold.
