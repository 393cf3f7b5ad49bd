# Benches drove the front end through other cells than the converter

## What failed

After the start-state fix, the converter drives track and cmp_clk through sg13g2_nand2b_2 cells with rst_n on their second input, while memory, tracking_tau, injection, offset, decision and comparator_noise still drove them through sg13g2_buf_2. These benches are meant to drive the blocks as the converter does, and the held error of the sampling gates depends on the track edge.

## Cause

The boundary cells were changed in spice/ortolan_slot.spice only.

## Fix

Every bench but offset_cm drives track and the comparator clock through sg13g2_nand2b_2 with its reset input on dvdd (benches/front_end_decks.py writes the three front-end decks). At one corner each, nothing moved but the held error: 0.239 to 0.271 LSB at fast_hot against the 0.3 LSB budget. Memory read 0.0155 mV at slow_cold, tau 78.1 ns, the decision 127.5 ns at slow_cold, noise 0.372 mV at fast_hot and the nominal offset 0.04 LSB, as before.

offset_cm still strobes its comparator through sg13g2_buf_2. Moved to the sg13g2_nand2b_2 for a CI run, it stopped at one of its ten seeds (tt sample 9) with timestep too small at the clock node, so it keeps the buffer. Its figure is the difference of two offsets taken with the same drive.
