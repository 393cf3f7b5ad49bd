sample_tg_injection: held differential error of two extracted sampling gates on 8.37 pF a side

* SUPPLIES
vanalog avdd 0 {vdd}
vdigital dvdd 0 {vdd}

* MIXER, 5 KOHM A SIDE
rsourcep sourcep inp 5k
rsourcen sourcen inn 5k
.param code=961
vsourcep sourcep 0 {0.6 + (code - 511.5) * 1.5625m / 2}
vsourcen sourcen 0 {0.6 - (code - 511.5) * 1.5625m / 2}

* TRACK THROUGH THE CONVERTER'S BUFFER, FALLING AT THE C2 EDGE
vlogic_track logic_track 0 pwl(0 {vdd} 843.333n {vdd} 843.533n 0)
xbuffer_track track logic_track dvdd 0 sg13g2_buf_2

* GATES, ONE A SIDE
xgatep inp topp track avdd 0 sample_tg
xgaten inn topn track avdd 0 sample_tg

* ARRAY, 8.37 PF OF CAP_CMIM A SIDE (1.5 FF/UM2 AND 40 AF/UM)
xarrayp topp 0 cap_cmim w=74.65u l=74.65u
xarrayn topn 0 cap_cmim w=74.65u l=74.65u

.save v(topp) v(topn)
.control
set num_threads=1
let worst = 0
foreach code 961 67 602 381
  alterparam code=$code
  reset
  tran 1n 1003n
  let difference = v(topp) - v(topn)
  meas tran held find difference at=993.333n
  let error_lsb = (held - ($code - 511.5) * 1.5625m) / 1.5625m
  echo "injection_{$code}_lsb = $&error_lsb"
  if abs(error_lsb) > worst
    let worst = abs(error_lsb)
  end
end
echo "injection_lsb = $&worst"
.endc
.end
