ortolan-slot four slots near both ends and both sides of mid-scale
.include ../spice/sar_core.spice
.include ../spice/ortolan_slot.spice
* CODE CENTRES WITHIN 16 LSB OF EACH END, AND EACH SIDE OF MID-SCALE
* Gain and offset errors come from the two end codes.
.param diff0={(1011-511.5)*1.5625m}
.param diff1={(12-511.5)*1.5625m}
.param diff2={(541-511.5)*1.5625m}
.param diff3={(482-511.5)*1.5625m}
.include slots4_run.inc
.end
