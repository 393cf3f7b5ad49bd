comparator alone, systematic offset at 0.6 V common mode, single decisions
.param vcm=0.6 vtest=0

* The output and integrating nodes hold a few femtofarads, far below the default chgtol
* of 10 fC, and small decisions would follow numerical error (offset_search_not_repeatable).
.option chgtol=1e-16

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

* CLOCK THROUGH THE LOGIC'S CELL
* Starts high (reset) and strobes once at 100 ns.
vclk ck 0 pulse({vdd} 0 100n 1n 1n 207.35n 416.7n)
xclkbuf clk ck dvdd dvdd 0 sg13g2_nand2b_2
* The comparator clock wire as sar_core estimates it. With only the internal buffer's gate
* on it, a strobe once left the solver no step.
xwire_clk clk 0 cparasitic c=5f

* INPUTS
* 1 kohm and the sampled array's 6.3 pF a side, as offset_cm.
vip sp 0 {vcm + vtest/2}
vin sn 0 {vcm - vtest/2}
rsp sp inp 1k
rsn sn inn 1k
ctp inp 0 6.3p
ctn inn 0 6.3p

* DEVICE UNDER TEST
xdut inp inn clk outp outn avdd 0 comparator

* SR LATCH INPUT STAGE
* The sr_latch input inverters as drawn in its schematic, each driving the gates of
* its NOR half (about 1 fF).
xlsp sb outp avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xlsn sb outp 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlrp rb outn avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xlrn rb outn 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xcsb sb 0 cparasitic c=1f
xcrb rb 0 cparasitic c=1f

.control
set num_threads=1
save outp outn avdd

* BINARY SEARCH
* One strobe per pass from the reset state. outp above outn means the input is above
* the offset. 14 passes over +/-4 mV resolve 0.5 uV. The outputs are read 190 ns after
* the strobe, past the 127 ns decision at slow_cold. Vectors that outlive a pass are
* kept in the const plot.
setplot const
let lo = -4m
let hi = 4m
let mid = 0
let pass = 0
let unresolved = 0
while const.pass < 14
  let const.mid = (const.lo + const.hi) / 2
  alterparam vtest = $&const.mid
  reset
  tran 0.2n 290n
  let half = v(avdd)[0] / 2
  let diff = v(outp) - v(outn)
  meas tran swing find diff at=290n
  if abs(swing) < half
    let const.unresolved = const.unresolved + 1
  end
  if swing > 0
    let const.hi = const.mid
  else
    let const.lo = const.mid
  end
  let const.pass = const.pass + 1
end

setplot const
let offset_signed_mv = (lo + hi) / 2 * 1e3
let offset_mv = abs(offset_signed_mv)
* A search pinned at either end of its range, or a decision not resolved by the read,
* is a failure and not an offset.
if offset_mv > 3.99
  let offset_mv = 1000
end
if unresolved > 0
  let offset_mv = 1000
end
print offset_mv offset_signed_mv unresolved
.endc
.end
