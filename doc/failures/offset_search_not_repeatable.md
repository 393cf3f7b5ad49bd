# Converter offset search does not repeat near its threshold

## What failed

With nominal devices at tt, three versions of the offset search gave -1.62 mV (eleven passes over +/-25 mV, reset per pass), -4.06 mV (eight passes over +/-16 mV, sources altered in place) and +1.31 mV (eight passes over +/-16 mV, reset per pass). The comparator alone (decision and offset_cm benches) resolves its offset to 5 uV.

## Cause

The time step at the strobe. The comparator's internal nodes and outputs hold a few femtofarads, so the default charge tolerance (chgtol = 10 fC) allows volts of truncation error there and the step control hardly tightens during the regeneration. A pass took 40 time points in the 10 ns after the strobe, against 102 with chgtol = 1e-16, and decisions on inputs below about 1.5 mV followed numerical error, not the input. The benches of the comparator alone hid this with steps of 0.2 ns and 50 ps.

We printed the applied input, the held top-plate difference 1 ns before the strobe and the output difference of the comparator after it, pass by pass, at tt with nominal devices:

| input (mV) | held (mV) | outp - outn 1 ns after the strobe (uV), default / 1e-18 | cmp, default / 1e-18 | expected cmp |
|---|---|---|---|---|
| +1.0 | +0.99995 | +90 / +88 | 0 / 1 | 1 |
| -1.0 | -0.99994 | -90 / +88 | 0 / 0 | 0 |
| +0.5 | +0.49997 | -90 / +88 | 1 / 1 | 1 |
| -0.5 | -0.49998 | -89 / +88 | 1 / 0 | 0 |

With chgtol = 1e-18 every decision is right. The early output difference is then the same for every input, because it is set by the latch state (below), and the input takes over a few nanoseconds later. With the default tolerance that difference changes sign from pass to pass without following the input, and two of four decisions were wrong.

The other candidates were ruled out:

- `alterparam` plus `reset` does change the input. The held difference equals the input to 0.01% in every pass, and two passes at the same input gave identical figures.
- The top plates do not float numerically. The held difference settles within 6 ns of the falling track edge and then moves by 10 nV over the 208 ns hold.
- The operating point converges in every pass (dynamic gmin stepping completes), but it leaves the SR latch metastable (qt = qb = 0.61 V).
- Kickback moves the held difference by about 2 uV, and only after the decision.

The latch state is a real but small term. Its input capacitance depends on its state and loads the comparator outputs unevenly, which gives the +/-88 uV above. With nominal devices the threshold is -0.11 mV with cmp preset low and +0.11 mV with cmp preset high, so the row carries up to 0.07 LSB from the state that decision 0 of the last conversion left.

## Fix

- The deck sets `.option chgtol=1e-16`. Tightening it to 1e-17 leaves the threshold in the same 31 uV bin at tt nominal and at seeds 1 and 2, and so does capping tmax at 0.2 ns at tt nominal.
- The SR latch starts with cmp low (`.ic`) in every pass, so no decision depends on a metastable operating point.
- The operating point is solved with track high, so tracking is cut to 10 ns and the strobe follows 30 ns after the sampling edge. The cmp level is read 49 ns after the strobe, and a pass whose comparator outputs are not apart by half the supply by then fails the run. The full timing (833 ns of tracking, 208 ns hold, read at 193 ns) gives the same threshold bin at tt nominal.
- Each pass prints its input, the held difference and the decision to the log.

Eight passes over +/-16 mV now give -0.06 mV (0.04 LSB) at tt nominal in 42 s of one core. A search pinned at the end of its range prints offset_lsb = 1000. At seeds 1 to 4 the offsets are -3.69, -5.44, +3.19 and +3.19 mV (2.36, 3.48, 2.04 and 2.04 LSB), 41 to 50 s a sample.
