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
let cp_max = 0
let ratio_max = 0
let gate_max = 0
let comparator_max = 0
let wire_max = 0
foreach level 0.6 0.2
  alterparam vtop=$level
  reset
  ac lin 1 10k 10k
  let scale = 1 / (2 * pi * 10k)
  let cp_p = abs(imag(i(vcore_p))) * scale - abs(imag(i(varray_p))) * scale
  let cp_n = abs(imag(i(vcore_n))) * scale - abs(imag(i(varray_n))) * scale
  let ctot = abs(imag(i(varray_p))) * scale
  let cgate = abs(imag(i(vgate))) * scale
  let ccomparator = abs(imag(i(vcomp_p))) * scale
  let cwire = cp_p - cgate - ccomparator
  echo "level $level: cp_p $&cp_p cp_n $&cp_n ctot $&ctot gate $&cgate comparator $&ccomparator wire $&cwire"
  let cp_side = max(cp_p, cp_n)
  if cp_side > cp_max
    let cp_max = cp_side
    let ratio_max = 100 * cp_side / ctot
    let gate_max = cgate
    let comparator_max = ccomparator
    let wire_max = cwire
  end
end
let cp_ff = cp_max / 1f
let cp_ratio_pct = ratio_max
let cp_gate_ff = gate_max / 1f
let cp_comparator_ff = comparator_max / 1f
let cp_wire_ff = wire_max / 1f
echo "cp_gate_ff = $&cp_gate_ff"
echo "cp_comparator_ff = $&cp_comparator_ff"
echo "cp_wire_ff = $&cp_wire_ff"
echo "cp_ff = $&cp_ff"
echo "cp_ratio_pct = $&cp_ratio_pct"
.endc
.end
