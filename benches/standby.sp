ortolan-slot standby with the clock running
.include ../spice/sar_core.spice
.include ../spice/ortolan_slot.spice
.include modes_run.inc

* MODE
* Four antennas. en falls at 7.05 us, between clock edges, during the kept conversion of
* antenna 0 (conversion 1), and is read low at its c3 edge (8017 ns). The converter stops after
* that conversion, whose valid ends at 12184 ns, and stays in standby to the end of the run.
ven en_source 0 pwl(0 {vdd} 7050n {vdd} 7050.1n 0)
vcount1 ant_count1 0 0
vcount0 ant_count0 0 0

* MIXER
* The levels of slots4, selected by the converter's own enables.
.param diff0={(961-511.5)*1.5625m}
.param diff1={(67-511.5)*1.5625m}
.param diff2={(602-511.5)*1.5625m}
.param diff3={(381-511.5)*1.5625m}
bmixp mixer_p 0 v = {vcm} + 0.5*(diff0*v(ant_en0) + diff1*v(ant_en1) + diff2*v(ant_en2) + diff3*v(ant_en3))/{vdd}
bmixn mixer_n 0 v = {vcm} - 0.5*(diff0*v(ant_en0) + diff1*v(ant_en1) + diff2*v(ant_en2) + diff3*v(ant_en3))/{vdd}

.save v(xadc.track_a) v(xadc.cmp_clk_a) v(valid) v(en) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(tag0) v(tag1) v(ant_en0) v(ant_en1) v(ant_en2) v(ant_en3) i(vavdd) i(vvref) i(vdvdd)
.control
* One analysis only: in batch mode a .tran card would run a second time. tmax keeps steps between edges.
* The window of the post script ends 12.3 us after the last valid.
tran 1n 25u 0 20n
let track = v(xadc.track_a)
let cmp_clk = v(xadc.cmp_clk_a)
let valid = v(valid)
let en = v(en)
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
let iavdd = -i(vavdd)
let ivref = -i(vvref)
let idvdd = -i(vdvdd)
set wr_singlescale
set wr_vecnames
wrdata standby.txt track cmp_clk valid en code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 tag0 tag1 ant0 ant1 ant2 ant3 iavdd ivref idvdd
quit
.endc
.end
