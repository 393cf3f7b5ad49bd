# One-antenna ring reload kept a sample taken too soon

## What failed

rtl_bench forced the ring to 0110 in one-antenna mode. The next reading edge reloaded antenna 0 as intended, but the conversion after it was kept, so its code came from a sample only 11 cycles after antenna 0 was enabled, against 23 for a kept sample.

## Cause

In one-antenna mode every conversion after the first is kept, and the logic only started a blanking conversion on a change of count or on standby. A reload that actually changes the enables is a new dwell too.

## Fix

blank_next is also set when the ring was not at antenna 0 at the reading edge. A reload in one-antenna mode then starts with a blanking conversion like any other change of the enables, and the bench's window check passed.
