# signoff cannot judge the drawn isolbox of sample_tg

## What failed

`signoff run signoff/sample_tg.toml` ends SIGNOFF FAIL with DRC clean. LVS reports "in the schematic, XDISO uses isolbox, which is neither a defined subcircuit nor a device of the kit", and pex and the row report "Magic can't extract the isolbox of sample_tg: name the project's own netlist as its 'extracted'".

## Cause

The tools disagree about the kit's isolbox, and none of them can be changed from the project.

- Magic's IHP extraction has no isolbox device. It does find the isolated p-well, so MN and MND get `body` as their bulk, but it writes no diode between body, the n-well ring and the substrate.
- signoff's cell reader counts isolbox as a kit device, so it never looks for an isolbox subcircuit, while its device reader has no kind for it and rejects the schematic. An empty `.subckt isolbox` beside the schematic is ignored for that reason. The `extracted` key does not help either, because the given netlist is compared with the same unreadable schematic.
- The kit's KLayout LVS deck (`run_lvs.py --combine_devices` on build/layout/sample_tg.gds) recognises the box as `isolbox a=28.06p p=21.4u`, which is exactly 6.1 x 4.6 um, and matches all nine MOS devices with their nets. Its I terminal is still a net of its own, because the deck never connects nBuLay to NWell, so the deck reports a mismatch for any isolbox whose ring is tied.

## Fix

None in the project. The layout keeps the box as the PCell draws it (nBuLay, 1.05 um n-well ring tied to avdd, Recog diode ring and the `isolbox` text), so a signoff that reads isolbox can judge it unchanged. Until then the row is measured on a probe configuration in build/work_sample_tg/ whose "schematic" is Magic's own flat extraction of the GDS with the kit's isolbox added back on body, avdd and avss.

## Runs

build/work_sample_tg/klvs (KLayout deck), build/work_sample_tg/pex.tcl and sample_tg_pex.spice (Magic extraction), probe_pex.toml (row at four corners with `signoff sim --schematic`).
