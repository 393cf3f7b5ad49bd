ron_sweep: on-resistance of sample_tg against input voltage
* Ron is taken with a 1 mV offset across the gate at each input voltage.
* Ctot comes from the array itself at the same corner.

* GATE UNDER TEST
vtrack track 0 {vdd}
vsupply avdd 0 {vdd}
vin in 0 dc 0.6
efollow mid 0 in 0 1
voffset out mid dc 1m
xgate in out track avdd 0 sample_tg

* ARRAY FOR CTOT
vtop top 0 dc 0 ac 1
vbottom bottom 0 dc 0
xarray top topn bottom bottom bottom bottom bottom bottom bottom bottom bottom
+ bottom bottom bottom bottom bottom bottom bottom bottom bottom 0 cdac
vtopn topn 0 dc 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let ctot = abs(imag(i(vtop))) / (2 * pi * 1meg)
set ctot_farad = $&ctot

dc vin 0.2 1.0 0.01
let ron = 1m / abs(i(voffset))
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
let ron_max_kohm = ron_max / 1k
let ron_min_kohm = ron_min / 1k
let ctot_pf = $ctot_farad / 1p
let tracking_flatness_ns = (ron_max - ron_min) * $ctot_farad / 1n
let tau_max_ns = (5k + ron_max) * $ctot_farad / 1n
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_min_kohm = $&ron_min_kohm"
echo "ctot_pf = $&ctot_pf"
echo "tracking_flatness_ns = $&tracking_flatness_ns"
echo "tau_max_ns = $&tau_max_ns"
let ron_kohm = ron / 1k
set wr_singlescale
set wr_vecnames
wrdata ron_sweep.txt ron_kohm
.endc
.end
