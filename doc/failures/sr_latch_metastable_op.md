# SR latch starts metastable from the operating point

## What failed

In the first comparator transient (a scratch deck, slow_cold) the SR latch output q was already high before the first strobe. The measure of its first rise found nothing, so the decision time came out negative.

## Cause

The operating point solves the NOR latch with both inputs low at its metastable point. The initial solution shows qt = qb = 0.66 V at fast_hot, and q was left near the supply. Whatever the first decision was, q did not move when it agreed with that start.

## Fix

No bench times a latch transition that depends on the start state. The decision bench first takes a decision of the opposite sign (a 20 mV input) and times only the following strobes, and it counts that first decision as failed (decision_ns = 1000) if it is wrong. The offset searches read the level of q after the strobe, not an edge.
