# Co-simulation outputs above bit 30 read wrong

## What failed

The first build of `sar_ctrl_cosim.so` with the stock `vlnggen` passes a 37-bit output vector to d_cosim. The disassembly of the shim's `step()` showed a 32-bit `shl` followed by a sign extension before the test of each output bit, so bits 32 to 36 (track, cmp_clk, dp8, dp7, dp6) would mirror bits 0 to 4 and bit 31 would read as the OR of bits 31 to 63. No simulation was run with this library.

## Cause

`verilator_shim.cpp` in `/usr/local/share/ngspice/scripts/src` tests and sets bits with `(1 << i)`, an `int`. Verilator stores a port of 33 to 64 bits as a 64-bit word, so the shift overflows for any bit above 30.

## Fix

`rtl/cosim.mk` copies the shim sources into `build/cosim/shim`, changes every `(1 << ` to `(1ULL << `, and puts that folder first on ngspice's `sourcepath` through a `.spiceinit` in the build folder, where `vlnggen` looks for the shim. The rule fails if the log shows that another shim was compiled. After the change the loop uses a 64-bit `shr`, and the co-simulation demonstration at tt read back all 37 outputs correctly.
