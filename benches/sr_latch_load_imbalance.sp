sr_latch_load_imbalance: input capacitance of s and r with the latch holding q low

* SUPPLIES
vanalog avdd 0 {vdd}

* LATCH
xdut s r q avdd 0 sr_latch

* INPUTS AS THE COMPARATOR'S RESET LEAVES THEM
* Each side takes 1 V of AC in turn through 10 kohm, and the other side's
* source holds it at AC ground.
vs s_source 0 dc 0 ac 1
rs s_source s 10k
vr r_source 0 dc 0 ac 0
rr r_source r 10k

* LOGIC INPUT ON Q
xlogic q_logic q avdd 0 sg13g2_inv_1

* With both inputs low the latch holds either state, so the operating point
* is steered into q low. The state is checked before any figure is printed.
.nodeset v(xdut.qt)=0 v(xdut.qb)={vdd}

.control
set num_threads=1
op
let supply = v(avdd)
let qt_level = v(xdut.qt)
let qb_level = v(xdut.qb)
let q_level = v(q)
if q_level > 0.1 * supply
  echo "ERROR: q is at $&q_level V, not low"
  quit 1
end
if qt_level > 0.1 * supply
  echo "ERROR: qt is at $&qt_level V, not low"
  quit 1
end
if qb_level < 0.9 * supply
  echo "ERROR: qb is at $&qb_level V, not high"
  quit 1
end

* S DRIVEN
ac lin 1 1meg 1meg
let omega = 2 * pi * 1meg
let admittance_s = -i(vs) / v(s)
let cs_ff = imag(admittance_s) / omega * 1e15
set cs_text = $&cs_ff

* R DRIVEN
* Each ac run opens a new plot, so the s figure crosses over as a string.
alter @vs[acmag] = 0
alter @vr[acmag] = 1
ac lin 1 1meg 1meg
let admittance_r = -i(vr) / v(r)
let cr_ff = imag(admittance_r) / (2 * pi * 1meg) * 1e15
let cs_ff = $cs_text

let load_imbalance_pct = 200 * abs(cs_ff - cr_ff) / (cs_ff + cr_ff)
echo "cs_ff = $&cs_ff"
echo "cr_ff = $&cr_ff"
echo "load_imbalance_pct = $&load_imbalance_pct"
.endc
.end
