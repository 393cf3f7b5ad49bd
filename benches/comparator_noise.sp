comparator input-referred noise estimate at 0.2 V common mode
* The latch is frozen at its mid-integration point from a transient at the same corner,
* and .noise gives the current noise of the pair into the held integrating nodes.
* comparator_noise.py turns that into an input-referred estimate with gm and the
* integration time from the transient.

.param vcm=0.2 hold=0
.param hold_ip=0 hold_in=0 hold_outp=0 hold_outn=0

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

* CLOCK
* Starts high so that the first operating point is the reset state, not a metastable latch.
vclk ck 0 pulse({hold > 0.5 ? 0 : vdd} 0 100n 1n 1n 207.35n 416.7n)
xclkbuf clk ck dvdd dvdd 0 sg13g2_nand2b_2

* INPUTS
* Top plate of the converter behind the mixer resistance. The resistors are noiseless
* so that only the comparator is counted.
vip sp 0 dc {vcm} ac 1
vin sn 0 dc {vcm}
rsp sp inp r=5k noisy=0
rsn sn inn r=5k noisy=0
ctp inp 0 6.3p
ctn inn 0 6.3p

* DEVICE UNDER TEST
xdut inp inn clk outp outn avdd 0 comparator
xsr outp outn q avdd 0 sr_latch
xrd qn q dvdd 0 sg13g2_inv_1

* HOLD NETWORK
* Open (1 Tohm) in the transient, a short in the noise run. The held current is read as a
* voltage, 1 V per A.
rhip xdut.ip hip r='hold > 0.5 ? 1m : 1T' noisy=0
rhin xdut.in hin r='hold > 0.5 ? 1m : 1T' noisy=0
rhop outp hop r='hold > 0.5 ? 1m : 1T' noisy=0
rhon outn hon r='hold > 0.5 ? 1m : 1T' noisy=0
vhip hip 0 {hold_ip}
vhin hin 0 {hold_in}
vhop hop 0 {hold_outp}
vhon hon 0 {hold_outn}
hsp np 0 vhip 1
hsn nn 0 vhin 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TRANSIENT AT THE CORNER
save clk xdut.ip xdut.in outp outn xdut.tail avdd
save @n.xdut.xm1.nsg13_lv_pmos[gm] @n.xdut.xm2.nsg13_lv_pmos[gm]
tran 20p 760n
let half = v(avdd)[0] / 2
let ocm = (v(outp) + v(outn)) / 2
let lth = v(avdd)[0] / 10
let gmt1 = @n.xdut.xm1.nsg13_lv_pmos[gm]
let gmt2 = @n.xdut.xm2.nsg13_lv_pmos[gm]
* second strobe, clear of start-up
meas tran tfall when v(clk)=$&half fall=2
meas tran tend when ocm=$&lth rise=1 td=$&tfall
let tint = tend - tfall
let tmid = tfall + tint / 2
meas tran vipm find v(xdut.ip) at=$&tmid
meas tran vinm find v(xdut.in) at=$&tmid
meas tran vopm find v(outp) at=$&tmid
meas tran vonm find v(outn) at=$&tmid
meas tran vtailm find v(xdut.tail) at=$&tmid
meas tran gmt1m find gmt1 at=$&tmid
meas tran gmt2m find gmt2 at=$&tmid
let vhold = (vipm + vinm) / 2

* NOISE AT THE HELD POINT
* Both integrating nodes are held at their mean so that the pair is balanced.
alterparam hold = 1
alterparam hold_ip = $&vhold
alterparam hold_in = $&vhold
alterparam hold_outp = $&vopm
alterparam hold_outn = $&vonm
reset
op
let gmo1 = @n.xdut.xm1.nsg13_lv_pmos[gm]
let gmo2 = @n.xdut.xm2.nsg13_lv_pmos[gm]
let sat1 = @n.xdut.xm1.nsg13_lv_pmos[vds] - @n.xdut.xm1.nsg13_lv_pmos[vdss]
let sat2 = @n.xdut.xm2.nsg13_lv_pmos[vds] - @n.xdut.xm2.nsg13_lv_pmos[vdss]
let vtail_op = v(xdut.tail)
noise v(np,nn) vip dec 40 1k 1T
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum

* OPERATING POINT REPORT
setplot op1
let tint = tran1.tint
let gmt1m = tran1.gmt1m
let gmt2m = tran1.gmt2m
let tint_ns = tint * 1e9
let vhold_mv = tran1.vhold * 1e3
let vtail_tran_mv = tran1.vtailm * 1e3
let vtail_op_mv = vtail_op * 1e3
let gm1_tran_us = gmt1m * 1e6
let gm2_tran_us = gmt2m * 1e6
let gm1_op_us = gmo1 * 1e6
let gm2_op_us = gmo2 * 1e6
let m1_sat_mv = sat1 * 1e3
let m2_sat_mv = sat2 * 1e3
print tint_ns vhold_mv vtail_tran_mv vtail_op_mv
print gm1_tran_us gm2_tran_us gm1_op_us gm2_op_us m1_sat_mv m2_sat_mv
wrdata noise_point.txt tint gmt1m gmt2m gmo1 gmo2 sat1 sat2
.endc
.end
