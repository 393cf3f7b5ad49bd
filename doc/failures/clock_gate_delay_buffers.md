# Clock gates raised the logic power through the clock tree

## What failed

The first routed netlist with clock gates drew 10.15 uW, against 10.04 uW without them. Sequential power fell from 6.72 to 2.54 uW, but the clock group rose from 2.15 to 6.75 uW.

## Cause

The stock clock tree synthesis balances the free clock's sinks against the gated ones. It put about twenty sg13g2_buf_4 delay buffers on the free clock to match the gates' own insertion delay, each toggling at 2.4 MHz, and it built a tree of three buffers under every gated clock, even under one that drives two flip-flops.

## Fix

CTS_ARGS in flow/config.mk build the tree on the free clock only (`-clk_nets clk`), with sg13g2_buf_1 and a sg13g2_buf_2 root and no inserted delay. The gated clocks' fanout is repaired like any net's and hold is repaired on the data paths. The same RTL then drew 5.82 uW, and 5.20 uW with the decision bits in three gated groups. The attempts that followed are recorded in doc/logic_power.md.
