topplate_cap: capacitance charged to the input at the sampling instant, against the full-scale weight
* The top plates carry AC in antiphase while holding, comparator in reset, so the current
* into each is its capacitance to fixed nets plus twice the coupling to the other side.
* At the sampling instant track has fallen and the late_join delay still holds track_d high,
* so the join gates are open: forcing track_d high gives C_samp. With track_d free the late
* node has joined, and a run that moves vref alone then gives the full-scale weight, main and
* late weights of bits 8 to 0 taken through the join gates. The gain error is C_samp over that
* weight scaled to 512 units, less one. The array, the gate, the late block and the comparator
* are also measured alone, and the estimated wires are what the core holds beyond them.
.include ../spice/sar_core.spice
.param vtop=0.6
.param sampling=1

* SUPPLIES AND CONTROLS
vsupply avdd 0 {vdd}
vreference vref 0 dc {vref} ac 0
vtrack track 0 0
vclock cmp_clk 0 {vdd}
vinp vinp 0 0.6
vinn vinn 0 0.6
vlow low 0 0
vhigh high 0 {vdd}

* ASSEMBLED CORE
xcore vinp vinn vref avdd 0 track cmp_clk
+ low low low low low low low low low
+ low low low low low low low low low cmp sar_core
vcore_p xcore.top_p 0 dc {vtop} ac 1
vcore_n xcore.top_n 0 dc {vtop} ac 1 180
vdelayed xcore.xlate.track_d 0 {sampling*vdd}

* GATE ALONE
xgate vinp gate_out track avdd 0 sample_tg
vgate gate_out 0 dc {vtop} ac 1

* ARRAY ALONE
xarray_alone array_p array_n bot_alone bot_alone bot_alone bot_alone bot_alone bot_alone bot_alone bot_alone bot_alone
+ bot_alone bot_alone bot_alone bot_alone bot_alone bot_alone bot_alone bot_alone bot_alone 0 cdac
varray_p array_p 0 dc {vtop} ac 1
varray_n array_n 0 dc {vtop} ac 1 180
vbot_alone bot_alone 0 dc {vref} ac 0

* LATE BLOCK ALONE, JOIN GATES OPEN
xlate_alone high late_top_p late_top_n late_alone_p late_alone_n bot_alone bot_alone bot_alone bot_alone
+ bot_alone bot_alone bot_alone bot_alone avdd 0 late_join
vlate_p late_top_p 0 dc {vtop} ac 1
vlate_n late_top_n 0 dc {vtop} ac 1 180

* COMPARATOR ALONE
xcomparator comp_p comp_n cmp_clk comp_outp comp_outn avdd 0 comparator
vcomp_p comp_p 0 dc {vtop} ac 1
vcomp_n comp_n 0 dc {vtop} ac 1 180

.control
set num_threads=1
let scale = 1 / (2 * pi * 10k)
let units = 512 / 511

* LEVEL 0.6 V
  alterparam vtop = 0.6
  alterparam sampling = 1
  reset
  alter @vcore_p[acmag] = 1
  alter @vcore_n[acmag] = 1
  alter @varray_p[acmag] = 1
  alter @varray_n[acmag] = 1
  alter @vreference[acmag] = 0
  alter @vbot_alone[acmag] = 0

* SAMPLING INSTANT
  ac lin 1 10k 10k
  let c_samp_p = abs(imag(i(vcore_p))) * scale / 1f
  let c_samp_n = abs(imag(i(vcore_n))) * scale / 1f
  let gate = abs(imag(i(vgate))) * scale / 1f
  let join = abs(imag(i(vlate_p))) * scale / 1f
  let comparator = abs(imag(i(vcomp_p))) * scale / 1f
  let array = abs(imag(i(varray_p))) * scale / 1f
  set c_samp_p = $&c_samp_p
  set c_samp_n = $&c_samp_n
  set gate = $&gate
  set join = $&join
  set comparator = $&comparator
  set array = $&array

* LATE NODE JOINED
  alterparam sampling = 0
  reset
  ac lin 1 10k 10k
  let joined = abs(imag(i(vcore_p))) * scale / 1f
  set joined = $&joined

* FULL-SCALE WEIGHT, THROUGH THE JOIN GATES
  alter @vcore_p[acmag] = 0
  alter @vcore_n[acmag] = 0
  alter @varray_p[acmag] = 0
  alter @varray_n[acmag] = 0
  alter @vreference[acmag] = 1
  alter @vbot_alone[acmag] = 1
  ac lin 1 10k 10k
  let full_scale_p = abs(imag(i(vcore_p))) * scale / 1f
  let full_scale_n = abs(imag(i(vcore_n))) * scale / 1f
  let switched = abs(imag(i(varray_p))) * scale / 1f
  let late_weights = full_scale_p - switched

  let c_samp_p_600_ff = $c_samp_p
  let c_samp_n_600_ff = $c_samp_n
  let full_scale_p_600_ff = full_scale_p
  let full_scale_n_600_ff = full_scale_n
  let switched_600_ff = switched
  let late_weights_600_ff = late_weights
  let array_wiring_600_ff = $array - switched
  let cp_gate_600_ff = $gate
  let cp_join_600_ff = $join
  let estimated_wires_600_ff = $c_samp_p - $array - $gate - $join
  let late_node_600_ff = $joined - $c_samp_p
  let comparator_input_600_ff = $comparator
  print c_samp_p_600_ff c_samp_n_600_ff full_scale_p_600_ff full_scale_n_600_ff
  print switched_600_ff late_weights_600_ff array_wiring_600_ff cp_gate_600_ff cp_join_600_ff
  print estimated_wires_600_ff late_node_600_ff comparator_input_600_ff

* LEVEL 0.2 V
  alterparam vtop = 0.2
  alterparam sampling = 1
  reset
  alter @vcore_p[acmag] = 1
  alter @vcore_n[acmag] = 1
  alter @varray_p[acmag] = 1
  alter @varray_n[acmag] = 1
  alter @vreference[acmag] = 0
  alter @vbot_alone[acmag] = 0

* SAMPLING INSTANT
  ac lin 1 10k 10k
  let c_samp_p = abs(imag(i(vcore_p))) * scale / 1f
  let c_samp_n = abs(imag(i(vcore_n))) * scale / 1f
  let gate = abs(imag(i(vgate))) * scale / 1f
  let join = abs(imag(i(vlate_p))) * scale / 1f
  let comparator = abs(imag(i(vcomp_p))) * scale / 1f
  let array = abs(imag(i(varray_p))) * scale / 1f
  set c_samp_p = $&c_samp_p
  set c_samp_n = $&c_samp_n
  set gate = $&gate
  set join = $&join
  set comparator = $&comparator
  set array = $&array

* LATE NODE JOINED
  alterparam sampling = 0
  reset
  ac lin 1 10k 10k
  let joined = abs(imag(i(vcore_p))) * scale / 1f
  set joined = $&joined

* FULL-SCALE WEIGHT, THROUGH THE JOIN GATES
  alter @vcore_p[acmag] = 0
  alter @vcore_n[acmag] = 0
  alter @varray_p[acmag] = 0
  alter @varray_n[acmag] = 0
  alter @vreference[acmag] = 1
  alter @vbot_alone[acmag] = 1
  ac lin 1 10k 10k
  let full_scale_p = abs(imag(i(vcore_p))) * scale / 1f
  let full_scale_n = abs(imag(i(vcore_n))) * scale / 1f
  let switched = abs(imag(i(varray_p))) * scale / 1f
  let late_weights = full_scale_p - switched

  let c_samp_p_200_ff = $c_samp_p
  let c_samp_n_200_ff = $c_samp_n
  let full_scale_p_200_ff = full_scale_p
  let full_scale_n_200_ff = full_scale_n
  let switched_200_ff = switched
  let late_weights_200_ff = late_weights
  let array_wiring_200_ff = $array - switched
  let cp_gate_200_ff = $gate
  let cp_join_200_ff = $join
  let estimated_wires_200_ff = $c_samp_p - $array - $gate - $join
  let late_node_200_ff = $joined - $c_samp_p
  let comparator_input_200_ff = $comparator
  print c_samp_p_200_ff c_samp_n_200_ff full_scale_p_200_ff full_scale_n_200_ff
  print switched_200_ff late_weights_200_ff array_wiring_200_ff cp_gate_200_ff cp_join_200_ff
  print estimated_wires_200_ff late_node_200_ff comparator_input_200_ff
.endc
.end
