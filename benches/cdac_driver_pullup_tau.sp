cdac_driver_pullup_tau: bit-8 driver switching 256 units of the array

* SUPPLIES
vanalog dvdd 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 50

* DRIVERS
* Idle inputs sit high, so every other bottom plate rests at avss.
xdut dp8 dvdd dvdd dvdd dvdd dvdd dvdd dvdd dvdd
+ dvdd dvdd dvdd dvdd dvdd dvdd dvdd dvdd dvdd
+ botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0
+ botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vref 0 cdac_driver

* INPUT FROM THE LOGIC'S BUFFER
vlogic logic 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 110n 0 110.1n {vdd})
xbuffer dp8 logic dvdd 0 sg13g2_buf_2

* 256 UNITS
* One MIM plate of 52.77 um a side is 4.186 pF at tt (256 x 16.35 fF) and
* follows the cap corners.
xload botp8 0 cap_cmim w=52.77u l=52.77u

.save v(botp8) v(vref) v(dp8)
.control
set num_threads=1
tran 10p 210n 0 20p
meas tran vref_level find v(vref) at=9n
let low = 0.1 * vref_level
let high = 0.9 * vref_level
let tail = 0.99 * vref_level
meas tran rise_low when v(botp8)=$&low rise=1 from=10n
meas tran rise_high when v(botp8)=$&high rise=1 from=10n
meas tran rise_tail when v(botp8)=$&tail rise=1 from=10n
meas tran fall_high when v(botp8)=$&high fall=1 from=110n
meas tran fall_low when v(botp8)=$&low fall=1 from=110n
meas tran settled_high find v(botp8) at=105n
meas tran settled_low find v(botp8) at=205n

* Both plateaus must settle, or a tau from a partial swing means nothing
let top_error = abs(settled_high - vref_level)
let bottom_error = abs(settled_low)
if top_error > 1m
  echo "ERROR: botp[8] reached only $&settled_high V of $&vref_level V"
  quit 1
end
if bottom_error > 1m
  echo "ERROR: botp[8] fell only to $&settled_low V"
  quit 1
end

let pullup_tau_ns = (rise_high - rise_low) / ln(9) * 1e9
let pulldown_tau_ns = (fall_low - fall_high) / ln(9) * 1e9
echo "pullup_tau_ns = $&pullup_tau_ns"
echo "pulldown_tau_ns = $&pulldown_tau_ns"

* The last 10% of the rise, where the PMOS is a resistor, sets the settling
let pullup_tail_tau_ns = (rise_tail - rise_high) / ln(10) * 1e9
echo "pullup_tail_tau_ns = $&pullup_tail_tau_ns"
.endc
.end
