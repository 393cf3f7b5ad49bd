topplate_cap: top-plate parasitic of sar_core, gate, comparator input and wires
* Each side is driven with its DC level plus a small AC signal while holding,
* comparator in reset. Cp is the top-plate capacitance minus the array's own.
.include ../spice/sar_core.spice
.param vtop=0.6

* SUPPLIES AND CONTROLS
vsupply avdd 0 {vdd}
vreference vref 0 {vref}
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
vcore_n xcore.top_n 0 dc {vtop} ac 1

* ARRAY ALONE
xarray array_p array_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac
varray_p array_p 0 dc {vtop} ac 1
varray_n array_n 0 dc {vtop} ac 1

* GATE ALONE
xgate vinp gate_out track avdd 0 sample_tg
vgate gate_out 0 dc {vtop} ac 1

* COMPARATOR ALONE
xcomparator comp_p comp_n cmp_clk comp_outp comp_outn avdd 0 comparator
vcomp_p comp_p 0 dc {vtop} ac 1
vcomp_n comp_n 0 dc {vtop} ac 1

.control
set num_threads=1
let scale = 1 / (2 * pi * 10k)

* LEVEL 0.6 V
alterparam vtop=0.6
reset
ac lin 1 10k 10k
let ctot_600_ff = abs(imag(i(varray_p))) * scale / 1f
let cp_p_600_ff = abs(imag(i(vcore_p))) * scale / 1f - ctot_600_ff
let cp_n_600_ff = abs(imag(i(vcore_n))) * scale / 1f - abs(imag(i(varray_n))) * scale / 1f
let cp_gate_600_ff = abs(imag(i(vgate))) * scale / 1f
let cp_comparator_600_ff = abs(imag(i(vcomp_p))) * scale / 1f
let cp_wire_600_ff = cp_p_600_ff - cp_gate_600_ff - cp_comparator_600_ff
print ctot_600_ff cp_p_600_ff cp_n_600_ff cp_gate_600_ff cp_comparator_600_ff cp_wire_600_ff

* LEVEL 0.2 V
alterparam vtop=0.2
reset
ac lin 1 10k 10k
let ctot_200_ff = abs(imag(i(varray_p))) * scale / 1f
let cp_p_200_ff = abs(imag(i(vcore_p))) * scale / 1f - ctot_200_ff
let cp_n_200_ff = abs(imag(i(vcore_n))) * scale / 1f - abs(imag(i(varray_n))) * scale / 1f
let cp_gate_200_ff = abs(imag(i(vgate))) * scale / 1f
let cp_comparator_200_ff = abs(imag(i(vcomp_p))) * scale / 1f
let cp_wire_200_ff = cp_p_200_ff - cp_gate_200_ff - cp_comparator_200_ff
print ctot_200_ff cp_p_200_ff cp_n_200_ff cp_gate_200_ff cp_comparator_200_ff cp_wire_200_ff
.endc
.end
