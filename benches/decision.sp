comparator decision time on 0.4 mV after an opposite decision, 0.6 V common mode
.param vcm=0.6 vos=0 search=1 vtest=0 step=0.4m big=20m

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

* CLOCK
* Starts high (reset). Strobes fall at 100 ns + k x 416.7 ns.
vclk ck 0 pulse({vdd} 0 100n 1n 1n 207.35n 416.7n)
xclkbuf clk ck dvdd dvdd 0 sg13g2_nand2b_2
* The comparator clock wire as sar_core estimates it. With only the internal buffer's gate
* on it, a strobe once left the solver no step.
xwire_clk clk 0 cparasitic c=5f

* INPUTS
* Differential input per strobe, changed 5 ns into each reset half. The search pass holds
* vtest on every strobe.
.param d1='search > 0.5 ? vtest : vos - big'
.param d2='search > 0.5 ? vtest : vos + step'
.param d3='search > 0.5 ? vtest : vos + big'
.param d4='search > 0.5 ? vtest : vos - step'
vip sp 0 pwl(0 {vcm + d1/2} 313.35n {vcm + d1/2} 314.35n {vcm + d2/2}
+ 730.05n {vcm + d2/2} 731.05n {vcm + d3/2} 1146.75n {vcm + d3/2} 1147.75n {vcm + d4/2})
vin sn 0 pwl(0 {vcm - d1/2} 313.35n {vcm - d1/2} 314.35n {vcm - d2/2}
+ 730.05n {vcm - d2/2} 731.05n {vcm - d3/2} 1146.75n {vcm - d3/2} 1147.75n {vcm - d4/2})
rsp sp inp 1k
rsn sn inn 1k
ctp inp 0 6.3p
ctn inn 0 6.3p

* DEVICE UNDER TEST
xdut inp inn clk outp outn avdd 0 comparator
xsr outp outn q avdd 0 sr_latch
xrd qn q dvdd 0 sg13g2_inv_1
cqn qn 0 2f

.control
set num_threads=1
save ck clk q qn outp outn avdd

* OFFSET SEARCH
* One strobe per pass from the reset state. q high means the input is above the offset.
* Vectors that outlive a pass are kept in the const plot.
setplot const
let lo = -10m
let hi = 10m
let mid = 0
let offset = 0
let pass = 0
while const.pass < 12
  let const.mid = (const.lo + const.hi) / 2
  alterparam vtest = $&const.mid
  reset
  tran 50p 330n
  meas tran qs find v(q) at=300n
  if qs > v(avdd)[0] / 2
    let const.hi = const.mid
  else
    let const.lo = const.mid
  end
  let const.pass = const.pass + 1
end
let const.offset = (const.lo + const.hi) / 2

* DECISIONS AFTER AN OPPOSITE DECISION
alterparam search = 0
alterparam vos = $&const.offset
reset
tran 50p 1600n
let half = v(avdd)[0] / 2
let tf2 = 100n + 416.7n
let tf4 = 100n + 3 * 416.7n
* A failed measure keeps its old value, so each starts from a miss (1 us).
let tq2 = tf2 + 1u
let tq4 = tf4 + 1u
meas tran tk2 when v(ck)=$&half fall=2
meas tran tk4 when v(ck)=$&half fall=4
meas tran tq2 when v(qn)=$&half fall=1 td=$&tk2
meas tran tq4 when v(qn)=$&half rise=1 td=$&tk4
meas tran q1 find v(q) at=$&tf2
let tc2 = tk2 + 150n
let tc4 = tk4 + 150n
meas tran q2 find v(q) at=$&tc2
meas tran q4 find v(q) at=$&tc4

let rise_ns = (tq2 - tk2) * 1e9
let fall_ns = (tq4 - tk4) * 1e9
let errors = 0
if q2 < half
  let errors = errors + 1
end
if q4 > half
  let errors = errors + 1
end
let decision_errors = errors
* The opposite decision must have been taken, or the case was not tested.
let opposite_taken = 1
if q1 > half
  let opposite_taken = 0
end
let offset_mv = const.offset * 1e3
print offset_mv rise_ns fall_ns decision_errors opposite_taken
.endc
.end
