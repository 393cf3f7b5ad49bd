injection: held differential error of the sampling gates at the four slot inputs
.include ../spice/sar_core.spice

* The inputs sit at code centres, (k - 511.5) x 1.5625 mV, and the error is read
* 150 ns after the sampling edge with the comparator in reset.

* SUPPLIES
vanalog avdd 0 {vdd}
vdigital dvdd 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 50

* MIXER, 5 KOHM A SIDE
rsourcep sourcep vinp 5k
rsourcen sourcen vinn 5k

* LOGIC OUTPUTS THROUGH KIT BUFFERS
vlogic_track logic_track 0 pwl(0 {vdd} 843.333n {vdd} 843.533n 0)
xbuffer_track track logic_track dvdd 0 sg13g2_buf_2
vlogic_clock logic_clock 0 {vdd}
xbuffer_clock cmp_clk logic_clock dvdd 0 sg13g2_buf_2
vlogic_low logic_low 0 0
xbuffer_dp8 dp[8] logic_low dvdd 0 sg13g2_buf_2
xbuffer_dp7 dp[7] logic_low dvdd 0 sg13g2_buf_2
xbuffer_dp6 dp[6] logic_low dvdd 0 sg13g2_buf_2
xbuffer_dp5 dp[5] logic_low dvdd 0 sg13g2_buf_2
xbuffer_dp4 dp[4] logic_low dvdd 0 sg13g2_buf_2
xbuffer_dp3 dp[3] logic_low dvdd 0 sg13g2_buf_2
xbuffer_dp2 dp[2] logic_low dvdd 0 sg13g2_buf_2
xbuffer_dp1 dp[1] logic_low dvdd 0 sg13g2_buf_2
xbuffer_dp0 dp[0] logic_low dvdd 0 sg13g2_buf_2
xbuffer_dn8 dn[8] logic_low dvdd 0 sg13g2_buf_2
xbuffer_dn7 dn[7] logic_low dvdd 0 sg13g2_buf_2
xbuffer_dn6 dn[6] logic_low dvdd 0 sg13g2_buf_2
xbuffer_dn5 dn[5] logic_low dvdd 0 sg13g2_buf_2
xbuffer_dn4 dn[4] logic_low dvdd 0 sg13g2_buf_2
xbuffer_dn3 dn[3] logic_low dvdd 0 sg13g2_buf_2
xbuffer_dn2 dn[2] logic_low dvdd 0 sg13g2_buf_2
xbuffer_dn1 dn[1] logic_low dvdd 0 sg13g2_buf_2
xbuffer_dn0 dn[0] logic_low dvdd 0 sg13g2_buf_2

* FRONT END
xcore vinp vinn vref avdd 0 track cmp_clk
+ dp[8] dp[7] dp[6] dp[5] dp[4] dp[3] dp[2] dp[1] dp[0]
+ dn[8] dn[7] dn[6] dn[5] dn[4] dn[3] dn[2] dn[1] dn[0] cmp sar_core

* SLOT INPUT
.param code=961
vsourcep sourcep 0 {0.6 + (code - 511.5) * 1.5625m / 2}
vsourcen sourcen 0 {0.6 - (code - 511.5) * 1.5625m / 2}

.save v(xcore.top_p) v(xcore.top_n)
.control
set num_threads=1
alterparam code=961
reset
tran 5n 1003n
let difference = v(xcore.top_p) - v(xcore.top_n)
meas tran held find difference at=993.333n
let injection_961_lsb = (held - (961 - 511.5) * 1.5625m) / 1.5625m
echo "injection_961_lsb = $&injection_961_lsb"
set error_961 = $&injection_961_lsb

alterparam code=67
reset
tran 5n 1003n
let difference = v(xcore.top_p) - v(xcore.top_n)
meas tran held find difference at=993.333n
let injection_67_lsb = (held - (67 - 511.5) * 1.5625m) / 1.5625m
echo "injection_67_lsb = $&injection_67_lsb"
set error_67 = $&injection_67_lsb

alterparam code=602
reset
tran 5n 1003n
let difference = v(xcore.top_p) - v(xcore.top_n)
meas tran held find difference at=993.333n
let injection_602_lsb = (held - (602 - 511.5) * 1.5625m) / 1.5625m
echo "injection_602_lsb = $&injection_602_lsb"
set error_602 = $&injection_602_lsb

alterparam code=381
reset
tran 5n 1003n
let difference = v(xcore.top_p) - v(xcore.top_n)
meas tran held find difference at=993.333n
let injection_381_lsb = (held - (381 - 511.5) * 1.5625m) / 1.5625m
echo "injection_381_lsb = $&injection_381_lsb"
set error_381 = $&injection_381_lsb

let injection_lsb = 0
if abs($error_961) > injection_lsb
  let injection_lsb = abs($error_961)
end
if abs($error_67) > injection_lsb
  let injection_lsb = abs($error_67)
end
if abs($error_602) > injection_lsb
  let injection_lsb = abs($error_602)
end
if abs($error_381) > injection_lsb
  let injection_lsb = abs($error_381)
end
echo "injection_lsb = $&injection_lsb"
.endc
.end
