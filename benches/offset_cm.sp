comparator offset against input common mode, one mismatch sample
.param vcm=0.6 vtest=0

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

* CLOCK
* Starts high (reset) and strobes once at 100 ns.
vclk ck 0 pulse({vdd} 0 100n 1n 1n 207.35n 416.7n)
xclkbuf clk ck dvdd 0 sg13g2_buf_2
* The comparator clock wire as sar_core estimates it. With only the internal buffer's gate
* on it, a strobe once left the solver no step.
xwire_clk clk 0 cparasitic c=5f

* INPUTS
vip sp 0 {vcm + vtest/2}
vin sn 0 {vcm - vtest/2}
rsp sp inp 1k
rsn sn inn 1k
ctp inp 0 6.3p
ctn inn 0 6.3p

* DEVICE UNDER TEST
* The comparator sits on the late nodes, joined to the plates as from decision 9 on, so its
* kickback passes the join gates as in the converter. The late block comes last, which keeps
* the comparator's mismatch draw at each seed.
xdut late_p late_n clk outp outn avdd 0 comparator
xsr outp outn q avdd 0 sr_latch
xrd qn q dvdd 0 sg13g2_inv_1
xlate joined inp inn late_p late_n bottom bottom bottom bottom bottom bottom bottom bottom avdd 0 late_join
vjoined joined 0 0
vbottom bottom 0 {vref}

* The operating point leaves the SR latch at its metastable point. Started from it, one pass
* at 0.2 V common mode stopped 5.7 ns in with no step left, so the latch starts from a state.
.ic v(xsr.qt)=0 v(xsr.qb)={vdd}

.control
set num_threads=1
save q avdd

* BINARY SEARCH PER COMMON MODE
* q high means the input is above the offset. 11 passes over +/-16 mV resolve 16 uV.
* Vectors that outlive a pass are kept in the const plot.
setplot const
let levels = vector(4)
let levels[0] = 0.6
let levels[1] = 0.4
let levels[2] = 0.3
let levels[3] = 0.2
let found = vector(4)
let level = 0
let lo = 0
let hi = 0
let mid = 0
let pass = 0
let cm = 0
while const.level < 4
  let const.cm = const.levels[const.level]
  alterparam vcm = $&const.cm
  let const.lo = -16m
  let const.hi = 16m
  let const.pass = 0
  while const.pass < 11
    let const.mid = (const.lo + const.hi) / 2
    alterparam vtest = $&const.mid
    reset
    tran 0.2n 320n
    meas tran qs find v(q) at=300n
    if qs > v(avdd)[0] / 2
      let const.hi = const.mid
    else
      let const.lo = const.mid
    end
    let const.pass = const.pass + 1
  end
  let const.found[const.level] = (const.lo + const.hi) / 2
  let const.level = const.level + 1
end

setplot const
let os_600_mv = found[0] * 1e3
let os_400_mv = found[1] * 1e3
let os_300_mv = found[2] * 1e3
let os_200_mv = found[3] * 1e3
let os_drift_mv = os_200_mv - os_600_mv
* A search pinned at either end of its range is a failure, not an offset.
if vecmax(abs(found)) > 15.9m
  let os_drift_mv = 1000
end
print os_600_mv os_400_mv os_300_mv os_200_mv os_drift_mv
.endc
.end
