ortolan-slot four slots at code centres
.include ../spice/sar_core.spice
.include ../spice/ortolan_slot.spice
* CODE CENTRES
.param diff0={(961-511.5)*1.5625m}
.param diff1={(67-511.5)*1.5625m}
.param diff2={(602-511.5)*1.5625m}
.param diff3={(381-511.5)*1.5625m}
.include slots4_run.inc
.end
