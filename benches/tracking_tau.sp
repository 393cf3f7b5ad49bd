tracking_tau: settling of the top plates through 5 kohm after a full-scale slot
.include ../spice/sar_core.spice


* SUPPLIES
vanalog avdd 0 {vdd}
vdigital dvdd 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 50

* MIXER, 5 KOHM A SIDE
rsourcep sourcep vinp 5k
rsourcen sourcen vinn 5k

* LOGIC OUTPUTS THROUGH KIT BUFFERS
vlogic_track logic_track 0 pwl(0 {vdd} 833.333n {vdd} 833.533n 0 5000.000n 0) r=0 td=10n
xbuffer_track track logic_track dvdd 0 sg13g2_buf_2
vlogic_clock logic_clock 0 pwl(
+ 0.000n {vdd} 1041.667n {vdd} 1041.867n 0 1250.000n 0 1250.200n {vdd} 1458.333n {vdd}
+ 1458.533n 0 1666.667n 0 1666.867n {vdd} 1875.000n {vdd} 1875.200n 0 2083.333n 0
+ 2083.533n {vdd} 2291.667n {vdd} 2291.867n 0 2500.000n 0 2500.200n {vdd} 2708.333n {vdd}
+ 2708.533n 0 2916.667n 0 2916.867n {vdd} 3125.000n {vdd} 3125.200n 0 3333.333n 0
+ 3333.533n {vdd} 3541.667n {vdd} 3541.867n 0 3750.000n 0 3750.200n {vdd} 3958.333n {vdd}
+ 3958.533n 0 4166.667n 0 4166.867n {vdd} 4375.000n {vdd} 4375.200n 0 4583.333n 0
+ 4583.533n {vdd} 4791.667n {vdd} 4791.867n 0 5000.000n 0 5000.200n {vdd}) r=0 td=10n
xbuffer_clock cmp_clk logic_clock dvdd 0 sg13g2_buf_2
xbuffer_dp8 dp[8] logic_dp8 dvdd 0 sg13g2_buf_2
xbuffer_dp7 dp[7] logic_dp7 dvdd 0 sg13g2_buf_2
xbuffer_dp6 dp[6] logic_dp6 dvdd 0 sg13g2_buf_2
xbuffer_dp5 dp[5] logic_dp5 dvdd 0 sg13g2_buf_2
xbuffer_dp4 dp[4] logic_dp4 dvdd 0 sg13g2_buf_2
xbuffer_dp3 dp[3] logic_dp3 dvdd 0 sg13g2_buf_2
xbuffer_dp2 dp[2] logic_dp2 dvdd 0 sg13g2_buf_2
xbuffer_dp1 dp[1] logic_dp1 dvdd 0 sg13g2_buf_2
xbuffer_dp0 dp[0] logic_dp0 dvdd 0 sg13g2_buf_2
xbuffer_dn8 dn[8] logic_dn8 dvdd 0 sg13g2_buf_2
xbuffer_dn7 dn[7] logic_dn7 dvdd 0 sg13g2_buf_2
xbuffer_dn6 dn[6] logic_dn6 dvdd 0 sg13g2_buf_2
xbuffer_dn5 dn[5] logic_dn5 dvdd 0 sg13g2_buf_2
xbuffer_dn4 dn[4] logic_dn4 dvdd 0 sg13g2_buf_2
xbuffer_dn3 dn[3] logic_dn3 dvdd 0 sg13g2_buf_2
xbuffer_dn2 dn[2] logic_dn2 dvdd 0 sg13g2_buf_2
xbuffer_dn1 dn[1] logic_dn1 dvdd 0 sg13g2_buf_2
xbuffer_dn0 dn[0] logic_dn0 dvdd 0 sg13g2_buf_2

* FRONT END
xcore vinp vinn vref avdd 0 track cmp_clk
+ dp[8] dp[7] dp[6] dp[5] dp[4] dp[3] dp[2] dp[1] dp[0]
+ dn[8] dn[7] dn[6] dn[5] dn[4] dn[3] dn[2] dn[1] dn[0] cmp sar_core

* SLOT INPUTS AND DECISIONS
vsourcep sourcep 0 pwl(
+ 0.000n 1.0000 1260.000n 1.0000 1280.000n 0.6000)
vsourcen sourcen 0 pwl(
+ 0.000n 0.2000 1260.000n 0.2000 1280.000n 0.6000)
vlogic_dp8 logic_dp8 0 pwl(
+ 0.000n 0 1260.000n 0 1260.200n {vdd} 5010.000n {vdd} 5010.200n 0 6260.000n 0
+ 6260.200n {vdd} 10010.000n {vdd} 10010.200n 0)
vlogic_dp7 logic_dp7 0 pwl(
+ 0.000n 0 1676.667n 0 1676.867n {vdd} 5010.000n {vdd} 5010.200n 0)
vlogic_dp6 logic_dp6 0 pwl(
+ 0.000n 0 2093.333n 0 2093.533n {vdd} 5010.000n {vdd} 5010.200n 0)
vlogic_dp5 logic_dp5 0 pwl(
+ 0.000n 0 2510.000n 0 2510.200n {vdd} 5010.000n {vdd} 5010.200n 0)
vlogic_dp4 logic_dp4 0 pwl(
+ 0.000n 0 2926.667n 0 2926.867n {vdd} 5010.000n {vdd} 5010.200n 0)
vlogic_dp3 logic_dp3 0 pwl(
+ 0.000n 0 3343.333n 0 3343.533n {vdd} 5010.000n {vdd} 5010.200n 0)
vlogic_dp2 logic_dp2 0 pwl(
+ 0.000n 0 3760.000n 0 3760.200n {vdd} 5010.000n {vdd} 5010.200n 0)
vlogic_dp1 logic_dp1 0 pwl(
+ 0.000n 0 4176.667n 0 4176.867n {vdd} 5010.000n {vdd} 5010.200n 0)
vlogic_dp0 logic_dp0 0 pwl(
+ 0.000n 0 4593.333n 0 4593.533n {vdd} 5010.000n {vdd} 5010.200n 0)
vlogic_dn8 logic_dn8 0 pwl(
+ 0.000n 0)
vlogic_dn7 logic_dn7 0 pwl(
+ 0.000n 0 6676.667n 0 6676.867n {vdd} 10010.000n {vdd} 10010.200n 0)
vlogic_dn6 logic_dn6 0 pwl(
+ 0.000n 0 7093.333n 0 7093.533n {vdd} 10010.000n {vdd} 10010.200n 0)
vlogic_dn5 logic_dn5 0 pwl(
+ 0.000n 0 7510.000n 0 7510.200n {vdd} 10010.000n {vdd} 10010.200n 0)
vlogic_dn4 logic_dn4 0 pwl(
+ 0.000n 0 7926.667n 0 7926.867n {vdd} 10010.000n {vdd} 10010.200n 0)
vlogic_dn3 logic_dn3 0 pwl(
+ 0.000n 0 8343.333n 0 8343.533n {vdd} 10010.000n {vdd} 10010.200n 0)
vlogic_dn2 logic_dn2 0 pwl(
+ 0.000n 0 8760.000n 0 8760.200n {vdd} 10010.000n {vdd} 10010.200n 0)
vlogic_dn1 logic_dn1 0 pwl(
+ 0.000n 0 9176.667n 0 9176.867n {vdd} 10010.000n {vdd} 10010.200n 0)
vlogic_dn0 logic_dn0 0 pwl(
+ 0.000n 0 9593.333n 0 9593.533n {vdd} 10010.000n {vdd} 10010.200n 0)

.save v(xcore.top_p) v(xcore.top_n)
.control
set num_threads=1

tran 20n 5853n
let difference = abs(v(xcore.top_p) - v(xcore.top_n))
meas tran error_early find difference at=5260.000n
meas tran error_late find difference at=5560.000n
meas tran top_peak max v(xcore.top_p) from=5010.000n to=5110.000n
let tau_ns = 300.0 / ln(error_early / error_late)
echo "tau_ns = $&tau_ns"
echo "top_peak_v = $&top_peak"
rusage time
.endc
.end
