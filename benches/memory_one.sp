ortolan-slot one antenna, slot memory between consecutive kept conversions
.include ../spice/sar_core.spice
.include ../spice/ortolan_slot.spice
.include modes_run.inc

* MODE
* One antenna from the start. The count register resets to four, so its first reading (conversion 1)
* is a change and conversion 2 blanks. Conversions 3 to 8 are kept one after the other.
ven en_source 0 {vdd}
vcount1 ant_count1 0 {vdd}
vcount0 ant_count0 0 0

* MIXER
* One differential level a conversion for conversions 3 to 8: zero, zero, +FS, zero, -FS, zero.
* Each level steps at the c3 edge of the conversion before (3017.17 ns + (k - 1) x 5 us), where
* a ring rotation would change the input, with the 100 ps edge of an enable.
.param full=0.8
vlevel level 0 pwl(0 0
+ 23017.3n 0 23017.4n {full}
+ 28017.3n {full} 28017.4n 0
+ 33017.3n 0 33017.4n {-full}
+ 38017.3n {-full} 38017.4n 0)
bmixp mixer_p 0 v = {vcm} + 0.5*v(level)
bmixn mixer_n 0 v = {vcm} - 0.5*v(level)

.save v(xadc.xcore.top_p) v(xadc.xcore.top_n) v(xadc.track_a) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(tag0) v(tag1) v(ant_en0) v(ant_en1) v(ant_en2) v(ant_en3) v(ant_count0) v(ant_count1) v(level)
.control
* One analysis only: in batch mode a .tran card would run a second time. tmax keeps steps between edges.
* The kept code of conversion 8 loads at 46767 ns.
tran 1n 47.233u 0 20n
let track = v(xadc.track_a)
let top_p = v(xadc.xcore.top_p)
let top_n = v(xadc.xcore.top_n)
let valid = v(valid)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let code3 = v(code3)
let code4 = v(code4)
let code5 = v(code5)
let code6 = v(code6)
let code7 = v(code7)
let code8 = v(code8)
let code9 = v(code9)
let tag0 = v(tag0)
let tag1 = v(tag1)
let ant0 = v(ant_en0)
let ant1 = v(ant_en1)
let ant2 = v(ant_en2)
let ant3 = v(ant_en3)
let count0 = v(ant_count0)
let count1 = v(ant_count1)
let level = v(level)
set wr_singlescale
set wr_vecnames
wrdata memory_one.txt track valid code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 tag0 tag1 ant0 ant1 ant2 ant3 count0 count1 level top_p top_n
quit
.endc
.end
