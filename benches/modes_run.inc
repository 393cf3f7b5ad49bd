* CONVERTER RUN OF THE MODE BENCHES
* Each deck that includes this sets the mode inputs (en, ant_count1, ant_count0), its mixer
* (mixer_p, mixer_n) and its own analysis.
.param period=416.667n
.param vcm=0.6
.param lsb=1.5625m

* SUPPLIES AND REFERENCE
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 50

* CLOCK AND RESET
* Rising edges sit at 100.5 ns + k x period. Reset is released 130 ns before one, and after the
* two-edge synchronizer conversion k starts (c0) at 1767.17 ns + k x 5 us.
vclk clk_source 0 pulse(0 {vdd} 100n 1n 1n {period/2-1n} {period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 800n 0 801n {vdd})
rrst rst_source rst_n 50
ren en_source en 50

* MIXER OUTPUT, 5 KOHM A SIDE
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
