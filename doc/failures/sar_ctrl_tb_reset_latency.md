# Logic testbench lost step with the reset synchronizer

## What failed

After the two-flop release synchronizer went into `rtl/sar_ctrl.sv`, `make rtl_tb` reported 3 failures: 7 valid pulses for 8 kept conversions, 6 over the ring recovery where 5 were expected, and 1 after the restart where 2 were expected.

## Cause

The testbench counted rising edges from the release, with c0 of the first conversion on the first edge, and its stimulus waited whole conversions from the release. The synchronizer adds two edges before the logic runs, so the reference sequence started two edges early and every count window closed two edges before its last valid.

## Fix

The reference count now starts at `-1 - SYNC_STAGES`, and `release_reset` returns at the last synchronizer edge, so the waits that follow it still start at c0. The two extra edges of each release are checked like the rest of the reset state. The bench then passed with 3192 checks (3164 before, plus those of the extra edges).
