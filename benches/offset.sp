converter offset under mismatch, binary search on the first comparison
.include ../spice/sar_core.spice
.param vcm=0.6 vtest=0

* SUPPLIES AND REFERENCE
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vrefs vrefi 0 {vref}
rref vrefi vref 50

* CONTROL THROUGH THE LOGIC'S BUFFERS
* Two tracking cycles, then the c2 edge at 833.4 ns and the first strobe half a cycle later.
vtrk trk 0 pwl(0 {vdd} 833.4n {vdd} 834.4n 0)
vstb stb 0 pwl(0 {vdd} 1041.75n {vdd} 1042.75n 0)
xbuftrk track trk dvdd 0 sg13g2_buf_2
xbufstb cmp_clk stb dvdd 0 sg13g2_buf_2
xbufdp8 dp8 0 dvdd 0 sg13g2_buf_2
xbufdp7 dp7 0 dvdd 0 sg13g2_buf_2
xbufdp6 dp6 0 dvdd 0 sg13g2_buf_2
xbufdp5 dp5 0 dvdd 0 sg13g2_buf_2
xbufdp4 dp4 0 dvdd 0 sg13g2_buf_2
xbufdp3 dp3 0 dvdd 0 sg13g2_buf_2
xbufdp2 dp2 0 dvdd 0 sg13g2_buf_2
xbufdp1 dp1 0 dvdd 0 sg13g2_buf_2
xbufdp0 dp0 0 dvdd 0 sg13g2_buf_2
xbufdn8 dn8 0 dvdd 0 sg13g2_buf_2
xbufdn7 dn7 0 dvdd 0 sg13g2_buf_2
xbufdn6 dn6 0 dvdd 0 sg13g2_buf_2
xbufdn5 dn5 0 dvdd 0 sg13g2_buf_2
xbufdn4 dn4 0 dvdd 0 sg13g2_buf_2
xbufdn3 dn3 0 dvdd 0 sg13g2_buf_2
xbufdn2 dn2 0 dvdd 0 sg13g2_buf_2
xbufdn1 dn1 0 dvdd 0 sg13g2_buf_2
xbufdn0 dn0 0 dvdd 0 sg13g2_buf_2

* INPUT
vip sp 0 {vcm + vtest/2}
vin sn 0 {vcm - vtest/2}
rsp sp vinp 5k
rsn sn vinn 5k

* CONVERTER FRONT END
xcore vinp vinn vref avdd 0 track cmp_clk dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp sar_core
xrd cmpn cmp dvdd 0 sg13g2_inv_1

.control
set num_threads=1
save cmpn avdd

* BINARY SEARCH
* cmpn low (cmp high) means the input is above the offset. 8 passes over +/-16 mV
* resolve 0.125 mV (0.08 LSB). Each pass starts from a reset: with the sources only
* altered in place, the search wandered by 2.4 mV at tt. Vectors that outlive a pass are
* kept in the const plot.
setplot const
let lo = -16m
let hi = 16m
let mid = 0
let pass = 0
while const.pass < 8
  let const.mid = (const.lo + const.hi) / 2
  alterparam vtest = $&const.mid
  reset
  tran 5n 1240n
  meas tran qs find v(cmpn) at=1235n
  if qs < v(avdd)[0] / 2
    let const.hi = const.mid
  else
    let const.lo = const.mid
  end
  let const.pass = const.pass + 1
end

setplot const
let offset_mv = (lo + hi) / 2 * 1e3
* A search pinned at either end of its range is a failure, not an offset.
let offset_lsb = abs(offset_mv) / 1.5625
if abs(offset_mv) > 15.9
  let offset_lsb = 1000
end
print offset_mv offset_lsb
.endc
.end
