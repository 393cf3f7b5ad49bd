# Clock tree of six sinks built with three buffers

## What failed

With CTS on the free clock only, the tree still held a buf_2 root, two buf_2 leaf buffers and a dummy load, 0.30 uW in all, for six sinks (four synchronizer flip-flops, the run gate and the cmp_clk gate).

## Cause

TritonCTS builds an H-tree that splits at least once below its root, whatever the cluster size, diameter and buffer distance. Options tried on the placed block (`-sink_clustering_size 20`, `-sink_clustering_max_diameter 500`, `-distance_between_buffers 500`) all gave three buffers.

## Fix

CTS uses buf_1 at the root and no dummy load (`-dont_use_dummy_load`), and a POST_CTS_TCL hook (flow/cts_leaves.tcl) removes the two leaf buffers, so the root buffer drives the six sinks. Global routing repairs timing after it. The clock buffer then took 0.115 uW.
