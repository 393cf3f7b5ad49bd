late_join_topside: top-plate capacitance of late_join at the sampling instant, and the bit-8 late weight
.param vtop=0.6

* SUPPLIES AND BOTTOM PLATES
vanalog avdd 0 {vdd}
vbottom bottom 0 {vref}
vhigh track_high 0 {vdd}
vlow track_low 0 0

* P SIDE DRIVEN, JOIN OPEN
* Track high holds both late nodes at avdd and keeps the join gates off.
xside_p track_high top_pp top_pn late_pp late_pn bottom bottom bottom bottom
+ bottom bottom bottom bottom avdd 0 late_join
vtop_pp top_pp 0 dc {vtop} ac 1
vtop_pn top_pn 0 dc {vtop} ac 0

* N SIDE DRIVEN, JOIN OPEN
xside_n track_high top_np top_nn late_np late_nn bottom bottom bottom bottom
+ bottom bottom bottom bottom avdd 0 late_join
vtop_np top_np 0 dc {vtop} ac 0
vtop_nn top_nn 0 dc {vtop} ac 1

* BIT 8 THROUGH THE CLOSED JOIN
* Only botp[8] moves. Its charge crosses the join gate into the source that holds
* top_p, and late_p settles at AC ground at 10 kHz.
xweight track_low top_wp top_wn late_wp late_wn bottom8 bottom bottom bottom
+ bottom bottom bottom bottom avdd 0 late_join
vbottom8 bottom8 0 dc {vref} ac 1
vtop_wp top_wp 0 dc {vtop} ac 0
vtop_wn top_wn 0 dc {vtop} ac 0

.control
set num_threads=1
op
let supply = v(avdd)
let late_open = v(late_pp)
let late_closed = v(late_wp)
let top_level = v(top_wp)
if late_open < 0.95 * supply
  echo "ERROR: late_p is at $&late_open V with track high, not held at avdd"
  quit 1
end
if abs(late_closed - top_level) > 0.01
  echo "ERROR: late_p is at $&late_closed V with track low, not joined to top_p"
  quit 1
end

ac lin 1 10k 10k
let omega = 2 * pi * 10k
let topside_p_ff = -imag(i(vtop_pp)) / omega * 1e15
let topside_n_ff = -imag(i(vtop_nn)) / omega * 1e15
let topside_ff = topside_p_ff
if topside_n_ff > topside_p_ff
  let topside_ff = topside_n_ff
end
let late8_weight_ff = imag(i(vtop_wp)) / omega * 1e15
echo "topside_p_ff = $&topside_p_ff"
echo "topside_n_ff = $&topside_n_ff"
echo "topside_ff = $&topside_ff"
echo "late8_weight_ff = $&late8_weight_ff"
.endc
.end
