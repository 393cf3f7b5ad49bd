converter offset under mismatch, binary search on the first comparison
.include ../spice/sar_core.spice
.param vcm=0.6 vtest=0

* The comparator nodes hold a few femtofarads, far below the default chgtol of 10 fC. With
* the default the step hardly tightens during regeneration, and decisions under about 1.5 mV
* follow numerical error instead of the input.
.option chgtol=1e-16

* SUPPLIES AND REFERENCE
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vrefs vrefi 0 {vref}
rref vrefi vref 50

* CONTROL THROUGH THE LOGIC'S BUFFERS
* The operating point is solved with track high, so the plates already sit at the input and
* tracking is cut to 10 ns. The held difference settles within 6 ns of the falling track edge
* and drifts by 10 nV over the full 208 ns hold, so the strobe follows 30 ns after sampling.
vtrk trk 0 pwl(0 {vdd} 10n {vdd} 11n 0)
vstb stb 0 pwl(0 {vdd} 40n {vdd} 41n 0)
xbuftrk track trk dvdd dvdd 0 sg13g2_nand2b_2
xbufstb cmp_clk stb dvdd dvdd 0 sg13g2_nand2b_2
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

* The operating point leaves the SR latch at its metastable point, and its state loads the
* comparator outputs unevenly (0.11 mV input referred), so every pass starts with cmp low.
.ic v(xcore.xlatch.qt)=0 v(xcore.xlatch.qb)={vdd}

.control
set num_threads=1
save cmpn avdd xcore.top_p xcore.top_n xcore.outp xcore.outn

* BINARY SEARCH
* cmpn low (cmp high) means the input is above the offset. 8 passes over +/-16 mV resolve
* 0.125 mV (0.08 LSB). Each pass is a fresh operating point and transient. Vectors that
* outlive a pass are kept in the const plot.
setplot const
let lo = -16m
let hi = 16m
let mid = 0
let pass = 0
let unresolved = 0
while const.pass < 8
  let const.mid = (const.lo + const.hi) / 2
  alterparam vtest = $&const.mid
  reset
  tran 1n 92n 0 5n
  let half = v(avdd)[0] / 2
  let held = v(xcore.top_p) - v(xcore.top_n)
  let swing = v(xcore.outp) - v(xcore.outn)
  meas tran held_v find held at=39n
  meas tran swing_v find swing at=90n
  meas tran cmpn_v find v(cmpn) at=90n
  if abs(swing_v) < half
    let const.unresolved = const.unresolved + 1
  end
  let decision = 1
  if cmpn_v > half
    let decision = 0
    let const.lo = const.mid
  else
    let const.hi = const.mid
  end
  let input_mv = const.mid * 1e3
  let held_mv = held_v * 1e3
  echo "pass $&const.pass input_mv $&input_mv held_mv $&held_mv cmp $&decision"
  let const.pass = const.pass + 1
end

setplot const
let offset_mv = (lo + hi) / 2 * 1e3
let offset_lsb = abs(offset_mv) / 1.5625
* A search pinned at either end of its range, or a decision not resolved 50 ns after the
* strobe, is a failure and not an offset.
if abs(offset_mv) > 15.9
  let offset_lsb = 1000
end
if unresolved > 0
  let offset_lsb = 1000
end
print offset_mv offset_lsb
.endc
.end
