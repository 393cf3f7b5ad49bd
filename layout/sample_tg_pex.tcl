# Flat extraction of the drawn gate for the converter's benches. Read-only GDS keeps the
# isolbox marker cell as drawn, which Magic cannot paint.
gds readonly true
gds read $::env(LAYOUT_GDS)
load sample_tg
select top cell
flatten sample_tg_flat
load sample_tg_flat
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice hierarchy off
ext2spice -o $::env(PEX_SPICE)
quit -noprompt
