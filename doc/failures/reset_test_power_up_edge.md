# Reset test counted unknown outputs of a clean RTL

## What failed

The first RTL run of `tb/rtl_reset_tb.sv` reported 35 unknown outputs in 38 samples, all before the first rising clock edge, while every release afterwards started correctly.

## Cause

The testbench declared `rst_n = 1'b0`. A declaration initializer raises no event, so `always_ff @(posedge clk or negedge rst_n)` never saw a falling edge, and the flops stayed unknown until the first rising edge at 208 ns took the reset branch. Flops built from the kit's cells reset on the level and do not show it, so only the RTL did.

## Fix

`rst_n` now starts unknown, as at power-up, and falls at 1 ns. Sampling starts at 21 ns. The RTL and the routed netlist then both gave 0 unknown outputs. Three deliberate mutations of the RTL were caught by the same test: no synchronizer (27 start errors in 27 releases), a one-stage synchronizer (15 start errors, the 12 releases within 1 ns of an edge pass) and no reset on code (10 unknown outputs).
