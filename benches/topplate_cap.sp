topplate_cap: capacitance charged to the input at the sampling instant, by contributor
* The top plates carry AC in antiphase while holding, comparator in reset, so the current
* into each is its capacitance to fixed nets plus twice the coupling to the other side.
* A second run moves vref alone: the drivers pass it to every switched bottom plate, so the
* current is the capacitance that switching moves, wiring to the bottom plates included.
* Ctot is that times 512/511, the 512 units of an ideal side, and Cp the rest, so Cp/Ctot
* is the gain error. The array, the gate and the comparator are also measured alone, and the
* estimated wires are what the core holds beyond them.
.include ../spice/sar_core.spice
.param vtop=0.6

* SUPPLIES AND CONTROLS
vsupply avdd 0 {vdd}
vreference vref 0 dc {vref} ac 0
vtrack track 0 0
vclock cmp_clk 0 {vdd}
vinp vinp 0 0.6
vinn vinn 0 0.6
vlow low 0 0

* ASSEMBLED CORE
xcore vinp vinn vref avdd 0 track cmp_clk
+ low low low low low low low low low
+ low low low low low low low low low cmp sar_core
vcore_p xcore.top_p 0 dc {vtop} ac 1
vcore_n xcore.top_n 0 dc {vtop} ac 1 180

* GATE ALONE
xgate vinp gate_out track avdd 0 sample_tg
vgate gate_out 0 dc {vtop} ac 1

* ARRAY ALONE
xarray_alone array_p array_n bot_alone bot_alone bot_alone bot_alone bot_alone bot_alone bot_alone bot_alone bot_alone
+ bot_alone bot_alone bot_alone bot_alone bot_alone bot_alone bot_alone bot_alone bot_alone 0 cdac
varray_p array_p 0 dc {vtop} ac 1
varray_n array_n 0 dc {vtop} ac 1 180
vbot_alone bot_alone 0 dc {vref} ac 0

* COMPARATOR ALONE
xcomparator comp_p comp_n cmp_clk comp_outp comp_outn avdd 0 comparator
vcomp_p comp_p 0 dc {vtop} ac 1
vcomp_n comp_n 0 dc {vtop} ac 1 180

.control
set num_threads=1

* LEVEL 0.6 V
alterparam vtop=0.6
reset
ac lin 1 10k 10k
let scale = 1 / (2 * pi * 10k)
let units = 512 / 511
let total_p = abs(imag(i(vcore_p))) * scale / 1f
let total_n = abs(imag(i(vcore_n))) * scale / 1f
set total_p = $&total_p
set total_n = $&total_n
let gate = abs(imag(i(vgate))) * scale / 1f
let comparator = abs(imag(i(vcomp_p))) * scale / 1f
set cp_gate = $&gate
set cp_comparator = $&comparator
let array = abs(imag(i(varray_p))) * scale / 1f
set array_total = $&array
alter @vcore_p[acmag] = 0
alter @vcore_n[acmag] = 0
alter @varray_p[acmag] = 0
alter @varray_n[acmag] = 0
alter @vreference[acmag] = 1
alter @vbot_alone[acmag] = 1
ac lin 1 10k 10k
let scale = 1 / (2 * pi * 10k)
let units = 512 / 511
let ctot_p = abs(imag(i(vcore_p))) * scale / 1f * units
let ctot_n = abs(imag(i(vcore_n))) * scale / 1f * units
let switched_600_ff = abs(imag(i(varray_p))) * scale / 1f
let array_wiring_600_ff = $array_total - switched_600_ff
let ctot_600_ff = ctot_p
let cp_p_600_ff = $total_p - ctot_p
let cp_n_600_ff = $total_n - ctot_n
let cp_gate_600_ff = $cp_gate
let cp_comparator_600_ff = $cp_comparator
let cp_wire_600_ff = cp_p_600_ff - cp_gate_600_ff - cp_comparator_600_ff
let c_samp_600_ff = $total_p
let estimated_wires_600_ff = cp_wire_600_ff + ctot_p - ctot_p / units - array_wiring_600_ff
print ctot_600_ff cp_p_600_ff cp_n_600_ff cp_gate_600_ff cp_comparator_600_ff cp_wire_600_ff
print c_samp_600_ff switched_600_ff array_wiring_600_ff estimated_wires_600_ff

* LEVEL 0.2 V
alterparam vtop=0.2
reset
alter @vcore_p[acmag] = 1
alter @vcore_n[acmag] = 1
alter @varray_p[acmag] = 1
alter @varray_n[acmag] = 1
alter @vreference[acmag] = 0
alter @vbot_alone[acmag] = 0
ac lin 1 10k 10k
let scale = 1 / (2 * pi * 10k)
let units = 512 / 511
let total_p = abs(imag(i(vcore_p))) * scale / 1f
let total_n = abs(imag(i(vcore_n))) * scale / 1f
set total_p = $&total_p
set total_n = $&total_n
let gate = abs(imag(i(vgate))) * scale / 1f
let comparator = abs(imag(i(vcomp_p))) * scale / 1f
set cp_gate = $&gate
set cp_comparator = $&comparator
let array = abs(imag(i(varray_p))) * scale / 1f
set array_total = $&array
alter @vcore_p[acmag] = 0
alter @vcore_n[acmag] = 0
alter @varray_p[acmag] = 0
alter @varray_n[acmag] = 0
alter @vreference[acmag] = 1
alter @vbot_alone[acmag] = 1
ac lin 1 10k 10k
let scale = 1 / (2 * pi * 10k)
let units = 512 / 511
let ctot_p = abs(imag(i(vcore_p))) * scale / 1f * units
let ctot_n = abs(imag(i(vcore_n))) * scale / 1f * units
let switched_200_ff = abs(imag(i(varray_p))) * scale / 1f
let array_wiring_200_ff = $array_total - switched_200_ff
let ctot_200_ff = ctot_p
let cp_p_200_ff = $total_p - ctot_p
let cp_n_200_ff = $total_n - ctot_n
let cp_gate_200_ff = $cp_gate
let cp_comparator_200_ff = $cp_comparator
let cp_wire_200_ff = cp_p_200_ff - cp_gate_200_ff - cp_comparator_200_ff
let c_samp_200_ff = $total_p
let estimated_wires_200_ff = cp_wire_200_ff + ctot_p - ctot_p / units - array_wiring_200_ff
print ctot_200_ff cp_p_200_ff cp_n_200_ff cp_gate_200_ff cp_comparator_200_ff cp_wire_200_ff
print c_samp_200_ff switched_200_ff array_wiring_200_ff estimated_wires_200_ff
.endc
.end
