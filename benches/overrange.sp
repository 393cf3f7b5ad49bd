ortolan-slot overrange slots, each followed by a slot half an LSB from zero
.include ../spice/sar_core.spice
.include ../spice/ortolan_slot.spice
* PLUS AND MINUS 0.85 V, EACH FOLLOWED BY A ZERO SLOT
.param diff0=0.85
.param diff1={0.5*1.5625m}
.param diff2=-0.85
.param diff3={-0.5*1.5625m}
.include slots4_run.inc
.end
