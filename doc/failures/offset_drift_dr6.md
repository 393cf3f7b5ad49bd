# Comparator offset drift against common mode above its budget

## What failed

offset_cm at tt over mismatch seeds 1 to 10 gives a sigma of os(0.2 V) - os(0.6 V) of 0.465 mV against the 0.39 mV (0.25 LSB) budget of the architecture. The drifts per seed, in mV, are -0.06, 0.13, -0.52, 0.48, 0.02, 0.48, 0.39, 0.91, -0.25 and -0.52. The offset itself has a sigma of 2.4 mV at 0.6 V common mode.

## Cause

The tail is a long switch, not a current source, so the pair current grows by several times from 0.6 V to 0.2 V common mode and gm/Id of the pair falls with it. Both the current-factor mismatch of the pair and the latch mismatch divided by the integration gain (gm/Id times the integration swing) then change with common mode. The first cut sized the latch devices (1 um / 0.5 um) and the pair (3 um / 0.35 um) for speed and input capacitance, not for this term.

At tt with nominal devices the pair carries 3.1 uA at 0.6 V and 7.1 uA at 0.2 V, and gm/Id at mid-integration falls from 16.4 to 11.9. A search over a finer input grid also showed that offset_cm itself adds scatter. The bench starts the SR latch from its metastable operating point, and the NOR inputs load the comparator outputs unevenly in the two latch states. Preset low and preset high, the threshold at 0.2 V moves from -0.25 mV to +0.25 mV, and a search could land on either side from one pass to the next. Part of the 0.465 mV is therefore hysteresis of the SR latch, which is also a real error in the converter because each decision leaves the state for the next.

## Budget by mismatch source

We injected each mismatch, one sided and one sigma of the pair difference for each design's own sizes, into a nominal comparator at tt and searched the offset at 0.6 V and 0.2 V. The SR latch was preset so that the searches were monotonic. The kit's lv mismatch is 2.2 mV um (PMOS) and 3.9 mV um (NMOS) on Vt, 0.33% and 0.5% um on the current factor, and 2 nm on L and 4 nm on W per device.

| source | drift, first cut (mV) | drift, kept design (mV) |
|---|---|---|
| pair Vt | 0.02 | 0.00 |
| pair current factor | 0.11 | 0.05 |
| pair length | 0.14 | 0.06 |
| latch PMOS Vt | 0.38 | 0.20 |
| latch PMOS length | 0.06 | 0.03 |
| latch NMOS Vt | 0.34 | 0.11 |
| output reset NMOS Vt | 0.05 | 0.02 |
| integrating capacitors | 0.05 | 0.05 |
| root sum of squares | 0.55 | 0.25 |

The latch terms dominate. With the tail replaced by an ideal 3 uA source that switches with the clock, the same budget gives 0.10 mV, so the tail is the cause, as stated above.

## Candidates rejected by hand

- A precharged tail capacitor does not limit the charge here. The latch PMOS ends integration once the integrating nodes reach its threshold, about 2 x 60 fF x 0.5 V = 60 fC, and a capacitor that supplies that from avdd starts the pair at Vsg = 1.0 V at 0.2 V common mode, which lowers gm/Id further.
- A tail gate set by a coupling capacitor (precharged to avdd, pulled down by the delayed clock) gives a fixed Vsg. At tt it held the current to 0.8 and 1.0 uA at the two common modes, but at slow_cold the comparator did not decide at all, because a fixed Vsg spreads the current by exp(dVt / n UT) over the corners.
- A current-source tail with a bias would need a start-up row.

## Attempt 2

We changed three things.

- The SR latch gets an inverter on each input and a NAND latch, so both comparator outputs see the same load whatever the latch holds. The threshold at 0.2 V then moves by less than 10 uV between the two preset states.
- The tail switch becomes a thick-oxide sg13_hv_pmos (W/L = 1 um / 0.8 um). Its higher threshold leaves about 0.5 V of overdrive at 1.2 V, so it runs near saturation when the tail is low, and the pair current rises 1.4 times from 0.6 V to 0.2 V instead of 2.3 times.
- The latch NMOS goes to 4 um / 0.7 um and the latch PMOS to 1.5 um / 0.5 um. A wider latch PMOS ends integration earlier and raised the NMOS term, which is why it stops at 1.5 um.

## Attempt 3

Attempt 2 raised the comparator input capacitance in reset by up to 18% (slow_hot, 0.6 V). The thick-oxide switch leaks less than the thin-oxide one, so the floating tail settles lower in reset and the pair leaves depletion. A thin-oxide PMOS that is always off (0.3 um / 0.13 um, gate at avdd) now holds the tail in reset where the old switch did (about 0.6 V with 0.6 V inputs). We also reshaped the pair for the offset row (2.2 um / 0.6 um, 26% more gate area at the same input capacitance, see offset_stretch.md) and cut the integrating capacitors to 5.5 um square (about 46 fF) to win back the time to decide.

## Results

Drift and offset come from offset_cm at tt, seeds 1 to 10. Noise is comparator_noise at fast_hot, the decision time is decision at slow_cold, and the input capacitance is cp_comparator_600_ff and cp_comparator_200_ff of topplate_cap with the plates driven in antiphase. Power is the avdd charge of comparator and SR latch per strobe at tt, times ten strobes at 200 kS/s.

| figure | attempt 1 | attempt 2 | attempt 3 (kept) |
|---|---|---|---|
| drift sigma (mV) | 0.465 | 0.139 | 0.191 |
| worst drift (mV, seed) | 0.91 (8) | -0.22 (10) | -0.31 (10) |
| offset sigma at 0.6 V (mV) | 2.42 | 2.18 | 2.04 |
| noise at fast_hot (mV rms) | 0.337 | 0.296 | 0.372 |
| decision at slow_cold (ns) | 85.4 | 128.1 | 127.4 |
| input capacitance at tt, 0.6 V / 0.2 V (fF) | 4.86 / 4.95 | 4.91 / 5.01 | 4.78 / 4.85 |
| input capacitance at fast_hot (fF) | 5.03 / 5.13 | 5.53 / 5.23 | 4.92 / 4.98 |
| input capacitance at slow_cold (fF) | 4.66 / 4.76 | 4.67 / 4.78 | 4.64 / 4.70 |
| input capacitance at slow_hot (fF) | 5.24 / 4.94 | 6.17 / 5.02 | 5.04 / 4.93 |
| comparator and latch power at tt (uW) | 0.49 | 0.63 to 0.68 | 0.55 to 0.60 |

Drift per seed, in mV:

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| attempt 1 | -0.06 | 0.13 | -0.52 | 0.48 | 0.02 | 0.48 | 0.39 | 0.91 | -0.25 | -0.52 |
| attempt 2 | 0.03 | -0.05 | -0.17 | -0.03 | -0.16 | 0.08 | 0.14 | 0.09 | 0.19 | -0.22 |
| attempt 3 | 0.03 | -0.03 | -0.28 | -0.02 | -0.17 | 0.13 | 0.17 | 0.14 | 0.23 | -0.31 |

Attempt 1's figures include the SR latch hysteresis described above. The budget predicted 0.18 mV for attempt 2 and 0.25 mV for attempt 3, and ten seeds read 0.14 and 0.19 mV.

## Fix

We keep attempt 3. It meets the drift budget with about half of it to spare, gives the lowest offset of the three, and its input capacitance is at or below the first cut's at all four corners and both levels. Attempt 2 drifts less but raises the input capacitance, and it does nothing for the offset. The decision time at slow_cold rose from 85 ns to 127 ns against 150 ns, and the noise at fast_hot from 0.34 mV to 0.37 mV against the 0.45 mV design target.

The crossings that the supply and temperature ranges allow, with the kept comparator:

| crossing | decision (ns) | noise (mV rms) |
|---|---|---|
| slow_cold (ss, 1.08 V, -40 C, wcs) | 127.4 | 0.190 |
| ff, 1.08 V, 85 C, bcs | 34.0 | 0.347 |
| ss, 1.08 V, 85 C, bcs | 63.4 | 0.312 |
| ff, 1.32 V, -40 C, wcs | 14.7 | 0.254 |

## Runs

`signoff sim build/comparator/comparator_probe.toml BENCH -D design=a1|a2|a3 --corner CORNER`, where the probe configuration points comparator and sr_latch at the netlists of each attempt. The injection budget and the operating points came from plain ngspice decks in build/comparator/diag.
