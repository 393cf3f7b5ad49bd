# Kit isolbox model stops the memory run at slow_cold

## What failed

With the kit's `isolbox` on the body of the sampling NMOS, the memory bench at slow_cold stopped at 9.81 us with "Timestep too small ... trouble with xcore.xgatep.xdiso.xdpwdnw:dinner_mod". The same gate ran at the other three corners, and an earlier form of it with the same isolbox ran at slow_cold.

## Cause

The failure comes at a comparator strobe while the body is held at avss, and the body moves by only 0.1 mV there (the same run with a capacitor in place of the isolbox). The isolbox model is a set of diodes meant for reverse bias only (its header says so), with series resistors of 10 to 500 kohm, ideality factors up to 100 and temperature exponents up to 2200. The solver fails on the well-to-ring diode of that set, not on the circuit. We did not go further into which term trips it.

## Fix

For a while the isolbox was drawn as its junction capacitance, 14 fF from the body to avdd (the kit's zero-bias value for a 6.1 x 4.6 um box), which gave 0.0106 mV at slow_cold. The kit device is back in the schematic: with the drawn array extracted and the start state defined by the boundary cells, the same memory run at slow_cold completes with the isolbox and reads 0.0155 mV, against 0.0155 mV with the capacitor in its place in the same set-up. We did not find which change of the surrounding circuit removed the failure, so a return of "timestep too small" at the body node points here first.

## Runs

`memory` at slow_cold with the isolbox and with the capacitor, both on the extracted array (`signoff sim` on probe configurations).

## Again in the held-error sweep

The model's characterization met the same stop once, in the held-error sweep of one mismatch seed (tt sample 4 with the comparator_sizing fault planted), 1 ns after the track edge at `xcore.xgatep.xdiso.xdpwdnw`. The same deck with a largest step of 1 ns instead of 10 ns completes (97 s instead of 22 s). `model/characterize.py` now repeats a held run that stops with timestep too small once at that step, and prints held_repeated. With the repeat, all 16 seeds of the faulty copy gave a DNL, from 54 to 60 LSB.
