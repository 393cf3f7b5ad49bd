# First late_join put 2.2 fF on each top plate

## What failed

The first extracted late_join, with the join gate as one column of the cell's rows, added 2.20 fF to top_p with the gate open against 0.52 fF in the schematic. The row's limit is 3.5 fF, but the whole excess is gain error (0.02% of the converter's gain).

## Cause

The gate's NMOS sat in the NMOS row and its PMOS in the PMOS row, 3.7 um higher across the six control tracks. top_x and late_x each ran between them on a Metal2 column, 0.21 um apart for about 4.5 um, which Magic put at 1.22 fF of coupling to late_x. late_x is held at avdd while top_x is sampled, so that coupling counts in full. top_x also went on down to the array edge, and its 6.8 um of Metal2 gave 0.41 fF of fringe to avss.

## Fix

The gate's NMOS and PMOS now sit side by side at the array edge, beside the end of the avss rail, with the PMOS in a strip of the n-well that reaches down from the PMOS row. top_x is a Metal1 bar between the inner terminals that drops 0.5 um to the edge. late_x leaves the outer terminals, bridges above the gates on Metal2 and climbs to the capacitors from the NMOS's outer side, so it runs beside top_x only for the height of the devices. The extracted figure fell to 0.785 fF at tt. Of its 0.27 fF of wiring, 0.16 fF is coupling to late_x, most of it at the devices' own contacts.
