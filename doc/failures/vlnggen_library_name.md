# vlnggen writes a hidden library for .sv sources

## What failed

`ngspice vlnggen` run on `rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv` finished without error but left the library as `build/cosim/.so` and the Verilator output in `_obj_dir`.

## Cause

The script takes the library name from the first argument that ends in `.v`. A `.sv` file does not match, so the name is empty.

## Fix

`rtl/cosim.mk` copies the wrapper into the build folder as `sar_ctrl_cosim.v` and passes it together with `--top-module sar_ctrl_cosim`. Verilator reads every file as SystemVerilog whatever its extension, and the library is `build/cosim/sar_ctrl_cosim.so`.
