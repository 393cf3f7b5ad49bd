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
* The comparator clock wire as sar_core estimates it. With only the internal buffer's gate
* on it, a strobe once left the solver no step.
xwire_clk clk 0 cparasitic c=5f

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
tran 20p 760n
let half = v(avdd)[0] / 2
let ocm = (v(outp) + v(outn)) / 2
let lth = v(avdd)[0] / 10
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
let vtail_op = v(xdut.tail)
noise v(np,nn) vip dec 40 1k 1T

* PAIR AT THE HELD POINT
* Device parameters are not reachable in an extracted netlist, so the pair is measured at its
* nodes: each input in turn drives 1 V of AC, and the difference of the held currents is the
* differential gm. Each held node in turn then takes 1 V, and its current is the output
* conductance that saturation keeps small against gm.
setplot op1
ac lin 1 1k 1k
let gmp = abs(real(i(vhip)) - real(i(vhin)))
set gmp_value = $&gmp
alter @vip[acmag] = 0
alter @vin[acmag] = 1
ac lin 1 1k 1k
let gmn = abs(real(i(vhip)) - real(i(vhin)))
set gmn_value = $&gmn
alter @vin[acmag] = 0
alter @vhip[acmag] = 1
ac lin 1 1k 1k
let gdsp = abs(real(i(vhip)))
set gdsp_value = $&gdsp
alter @vhip[acmag] = 0
alter @vhin[acmag] = 1
ac lin 1 1k 1k
let gdsn = abs(real(i(vhin)))
set gdsn_value = $&gdsn
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum

* OPERATING POINT REPORT
setplot op1
let tint = tran1.tint
let vtail_tran = tran1.vtailm
let gmp = $gmp_value
let gmn = $gmn_value
let gdsp = $gdsp_value
let gdsn = $gdsn_value
let tint_ns = tint * 1e9
let vhold_mv = tran1.vhold * 1e3
let vtail_tran_mv = vtail_tran * 1e3
let vtail_op_mv = vtail_op * 1e3
let gm_p_us = gmp * 1e6
let gm_n_us = gmn * 1e6
let gds_p_us = gdsp * 1e6
let gds_n_us = gdsn * 1e6
print tint_ns vhold_mv vtail_tran_mv vtail_op_mv
print gm_p_us gm_n_us gds_p_us gds_n_us
wrdata noise_point.txt tint vtail_tran vtail_op gmp gmn gdsp gdsn
.endc
.end
