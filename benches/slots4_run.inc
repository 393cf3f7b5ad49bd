* FOUR-SLOT RUN
* Shared by the decks that convert one level per antenna: each sets diff0 to diff3 and
* includes this after its converter.
.param period=416.667n
.param vcm=0.6
.param lsb=1.5625m
* SUPPLIES AND REFERENCE
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 50

* CLOCK AND RESET
* Reset is released 130 ns before a rising edge, and after the two-edge synchronizer the first conversion starts at 1767 ns.
vclk clk_source 0 pulse(0 {vdd} 100n 1n 1n {period/2-1n} {period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 800n 0 801n {vdd})
rrst rst_source rst_n 50

* MODE
* Running, four antennas, static from the start.
ven en_source 0 {vdd}
ren en_source en 50
vcount1 ant_count1 0 0
vcount0 ant_count0 0 0

* MIXER
* One level per antenna, selected by the converter's own enables, behind 5 kohm a side.
bmixp mixer_p 0 v = {vcm} + 0.5*(diff0*v(ant_en0) + diff1*v(ant_en1) + diff2*v(ant_en2) + diff3*v(ant_en3))/{vdd}
bmixn mixer_n 0 v = {vcm} - 0.5*(diff0*v(ant_en0) + diff1*v(ant_en1) + diff2*v(ant_en2) + diff3*v(ant_en3))/{vdd}
rmixp mixer_p vinp 5k
rmixn mixer_n vinn 5k

* CONVERTER
xadc vinp vinn vref clk rst_n en ant_count1 ant_count0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 tag1 tag0 ant_en3 ant_en2 ant_en1 ant_en0 valid avdd dvdd 0 0 ortolan_slot

* OUTPUT LOADS
cload_code9 code9 0 5f
cload_code8 code8 0 5f
cload_code7 code7 0 5f
cload_code6 code6 0 5f
cload_code5 code5 0 5f
cload_code4 code4 0 5f
cload_code3 code3 0 5f
cload_code2 code2 0 5f
cload_code1 code1 0 5f
cload_code0 code0 0 5f
cload_tag1 tag1 0 5f
cload_tag0 tag0 0 5f
cload_ant_en3 ant_en3 0 5f
cload_ant_en2 ant_en2 0 5f
cload_ant_en1 ant_en1 0 5f
cload_ant_en0 ant_en0 0 5f
cload_valid valid 0 5f

.save v(xadc.xcore.top_p) v(xadc.xcore.top_n) v(xadc.track_a) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(tag0) v(tag1) v(ant_en0) v(ant_en1) v(ant_en2) v(ant_en3) i(vavdd) i(vvref) i(vdvdd)
.control
* One analysis only: in batch mode a .tran card would run a second time. tmax keeps steps between edges.
tran 1n 42.233u 0 20n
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
let iavdd = -i(vavdd)
let ivref = -i(vvref)
let idvdd = -i(vdvdd)
set wr_singlescale
set wr_vecnames
wrdata slots4.txt track valid code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 tag0 tag1 ant0 ant1 ant2 ant3 iavdd ivref idvdd top_p top_n
quit
.endc
