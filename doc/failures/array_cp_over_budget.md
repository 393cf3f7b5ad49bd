# Drawn array's top-plate parasitic above its budget

## What failed

The first wired array gave Cp,gnd of 45.9 fF a side at tt (`dac_weights.cp_gnd_p_ff`), against 11 fF for Cp,gnd + 2 Cpn. Cpn was zero and the cross-coupling 0.06 fF, so only Cp,gnd missed. The present layout gives 31.7 fF a side. That is still about three times the budget, and we see no drawing of this floorplan that reaches 11 fF under Magic's extraction (see "What is left").

## How Magic counts the fringe

We read the fringe model in Magic's source and checked it on single units, so every change below was estimated from the extraction tech before it was drawn.

- An edge's fringe lands on the layers below with the fraction (2/pi) atan(k d) within a distance d of the edge, where k is 0.02 times the area coefficient of the pair. For TopMetal1 this gives k = 0.113/um to the substrate (37.383 aF/um in all) and 0.854/um to Metal5 (65.859 aF/um). The search stops at the side halo of 8 um.
- A TopMetal1 shape in front of the edge at a distance s keeps only the fraction within s. A same-net shape adds no sidewall capacitance, and another net adds 162.172/(s + 0.343) aF/um.
- The MIM shields the Metal5 under it but takes no fringe itself, so fringe over a MIM stays on the substrate.

A lone unit with a TopMetal1 square of 3.2 um and of 3.46 um gave 0.458 and 0.500 fF to the substrate. The model gives 12.8 um x 37.383 aF/um x (1 - 0.043) = 0.458 fF and 13.84 um x 37.383 aF/um x (1 - 0.034) = 0.500 fF.

Two results follow from the model:

- A 1.64 um strap over the unit's centre has both edges over the MIM. What lies within 3.46 um of such an edge is mostly MIM, so about 5.8 aF/um stays on the substrate, or 26.6 fF over 4600 um of strap edges. The first layout measured 26.2 fF.
- An edge with no TopMetal1 in front of it within 8 um keeps at least 53% of its fringe on the substrate (19.9 aF/um), whatever lies below. At the array's edge the units of the ring are avss and their MIMs let the fringe through, so the outer edge of the straps keeps about 32 aF/um on the substrate and puts another 5 aF/um on the dummies' Metal5.

## Attempts

Each candidate was measured with `signoff extract` and `signoff sim ... dac_weights --corner tt --samples 0` on a scratch configuration. Figures are a side, at tt, with no mismatch.

| candidate | change | estimate | Cp,gnd (fF) | wiring weight error (LSB) |
|---|---|---|---|---|
| start | 1.64 um straps, avss TopMetal1 frame | | 45.9 | 0.059 |
| b1 | inner strap sides 1.73 um from the unit's centre (3.46 um straps), 0.84 um on the sides that face dummies | -9 to -11 fF, from 4600 um of strap edge moved off the MIM | 35.6 | 0.200 (bit 8 light) |
| c1 | b1, edge columns share bits 7 and 8, frame removed and ring dummies tied locally, ptap ties | frame removal neutral (23.5 aF/um of sidewall against about 22 aF/um of open fringe) | 35.2 | 0.067 |
| c2 | c1, ring dummies with a 1.14 um MIM contact at their outer edge | -2.3 fF, 64 dummies at 0.12 fF each and 1.1 um more distance | 32.6 | 0.067 |
| c3 | c2, shared tracks in the channel's middle, 1.9 um top-row strap (DRC fixes) | none | 31.7 | 0.075 |

Notes on the attempts:

- The wide straps alone left the two bit-8 edge columns light, because their units see no strap on the dummy side. Bit 8 read 0.20 LSB low. In c1, columns 0 and 15 take the bit-7 track across their inner channel in 12 rows that are symmetric about row 15.5, and columns 1 and 14 give 12 units each to the bit-8 track beyond theirs. The light units are then shared by bits 8 and 7 close to their weights, and every bit keeps its count and its centroid. Bit 6 now reads 0.075 LSB heavy, because it holds no edge-column units.
- Moving the avss frame away is no gain in Magic. A frame at 6.55 um from the straps adds 23.5 aF/um of sidewall but removes 22 aF/um of substrate fringe. We removed it anyway, because the ring's local ties need no TopMetal1 along the straps.
- Pairing columns under one wide strap was computed and not drawn. Once the inner strap edges are off the MIM they cost 1 to 2 aF/um, and a probe with 4.4 um straps, which leaves no gap beside a channel, gave 34.1 fF against 33.7 fF with 3.46 um straps. The inner edges are not worth a new channel plan.
- With no dummies at all, a probe with the b1 straps still gave 26.8 fF, all of it fringe from the outer strap edges to the substrate.

## What is left

The best figure is 31.7 fF a side (Cpn 0, cross-coupling 0.057 fF). Our estimate of its parts:

| part | fF a side |
|---|---|
| outer strap edges to the substrate and the dummies' Metal5, about 460 um | 17 |
| MIM contacts of the 32 centre-column dummies, and the centre TopMetal2 | 5 |
| MIM contacts of the ring dummies | 5 |
| inner strap edges, exits, terminating unit's track | 4 |

The outer edges alone cost at least 9.2 fF at the floor of 19.9 aF/um, because every side's straps must reach the MIM contacts of the outermost units and the ring one pitch away offers nothing that takes the fringe. The 11 fF budget is therefore out of reach for this floorplan in Magic's extraction. Relative to the first cut the four-slot error at code 961 should fall by about 0.8 LSB (14 fF at 0.055 LSB/fF).

## Runs

The candidates' scripts, netlists and logs are in build/array2 (`full.sh NAME SCRIPT` builds, extracts and runs dac_weights; `probe.sh` extracts with Magic alone and sums the couplings of top_p by net).
