ortolan-slot antenna count changed from two to four in the middle of a dwell
.include ../spice/sar_core.spice
.include ../spice/ortolan_slot.spice
.include modes_run.inc

* MODE
* Two antennas from the start: antenna 0 for conversions 0 to 3 (the first reading changes the
* reset count of four), then 1, then 0 again. ant_count0 falls 20 ns after the c5 edge of
* conversion 6, inside the blanking conversion of antenna 0, and the change is read at the c3
* edge of conversion 7. Antennas 0 to 3 then dwell in conversions 8 to 15.
ven en_source 0 {vdd}
vcount1 ant_count1 0 0
vcount0 ant_count0 0 pwl(0 {vdd} 33870.5n {vdd} 33870.6n 0)

* MIXER
* One level per antenna at the code centres of slots4, selected by the converter's own enables.
.param diff0={(961-511.5)*1.5625m}
.param diff1={(67-511.5)*1.5625m}
.param diff2={(602-511.5)*1.5625m}
.param diff3={(381-511.5)*1.5625m}
bmixp mixer_p 0 v = {vcm} + 0.5*(diff0*v(ant_en0) + diff1*v(ant_en1) + diff2*v(ant_en2) + diff3*v(ant_en3))/{vdd}
bmixn mixer_n 0 v = {vcm} - 0.5*(diff0*v(ant_en0) + diff1*v(ant_en1) + diff2*v(ant_en2) + diff3*v(ant_en3))/{vdd}

.save v(xadc.xcore.top_p) v(xadc.xcore.top_n) v(xadc.track_a) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(tag0) v(tag1) v(ant_en0) v(ant_en1) v(ant_en2) v(ant_en3) v(ant_count0) v(ant_count1)
.control
* One analysis only: in batch mode a .tran card would run a second time. tmax keeps steps between edges.
* The kept code of conversion 15 loads at 81767 ns.
tran 1n 82.233u 0 20n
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
set wr_singlescale
set wr_vecnames
wrdata count_change.txt track valid code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 tag0 tag1 ant0 ant1 ant2 ant3 count0 count1 top_p top_n
quit
.endc
.end
