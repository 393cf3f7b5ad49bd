v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=s}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=r}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=avdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MI1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -370 2 0 {name=l1 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 20 -430 2 0 {name=l2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 -400 2 0 {name=l4 sig_type=std_logic lab=avdd}
T {input inverter: both comparator outputs see the same load whatever the latch holds, which a NOR input did not (0.5 mV of hysteresis at 0.2 V common mode)} 70 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MI2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -280 2 0 {name=l5 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 20 -220 2 0 {name=l6 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l7 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 -250 2 0 {name=l8 sig_type=std_logic lab=avss}
T {input inverter} 70 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MI3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l9 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l10 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l11 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l12 sig_type=std_logic lab=avdd}
T {input inverter, as MI1} 70 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MI4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 20 2 0 {name=l13 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 20 80 2 0 {name=l14 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -20 50 0 0 {name=l15 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 20 50 2 0 {name=l16 sig_type=std_logic lab=avss}
T {input inverter} 70 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 2 0 {name=l17 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} 20 170 2 0 {name=l18 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 20 200 2 0 {name=l20 sig_type=std_logic lab=avdd}
T {NAND latch: sb low sets qt} 70 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=MP2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 380 2 0 {name=l21 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} 20 320 2 0 {name=l22 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -20 350 0 0 {name=l23 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 350 2 0 {name=l24 sig_type=std_logic lab=avdd}
T {NAND latch} 70 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MN1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 2 0 {name=l25 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} 20 530 2 0 {name=l26 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l27 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 20 500 2 0 {name=l28 sig_type=std_logic lab=avss}
T {NAND pull-down, two in series, twice the inverter width} 70 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MN2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 620 2 0 {name=l29 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 680 2 0 {name=l30 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -20 650 0 0 {name=l31 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 650 2 0 {name=l32 sig_type=std_logic lab=avss}
T {NAND pull-down} 70 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MP3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -370 2 0 {name=l33 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 920 -430 2 0 {name=l34 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l35 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 920 -400 2 0 {name=l36 sig_type=std_logic lab=avdd}
T {mirror of MP1: rb low sets qb} 970 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -250 0 0 {name=MP4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -220 2 0 {name=l37 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 920 -280 2 0 {name=l38 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l39 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} 920 -250 2 0 {name=l40 sig_type=std_logic lab=avdd}
T {mirror of MP2} 970 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MN3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -130 2 0 {name=l41 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 920 -70 2 0 {name=l42 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l43 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 920 -100 2 0 {name=l44 sig_type=std_logic lab=avss}
T {mirror of MN1} 970 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=MN4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 20 2 0 {name=l45 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 920 80 2 0 {name=l46 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 880 50 0 0 {name=l47 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} 920 50 2 0 {name=l48 sig_type=std_logic lab=avss}
T {mirror of MN2} 970 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MP5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 230 2 0 {name=l49 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 170 2 0 {name=l50 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 880 200 0 0 {name=l51 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 920 200 2 0 {name=l52 sig_type=std_logic lab=avdd}
T {output inverter, drives the logic's sg13g2_inv_1 and wiring} 970 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 350 0 0 {name=MN5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 320 2 0 {name=l53 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 380 2 0 {name=l54 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 880 350 0 0 {name=l55 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 920 350 2 0 {name=l56 sig_type=std_logic lab=avss}
T {output inverter} 970 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MP6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 530 2 0 {name=l57 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 920 470 2 0 {name=l58 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 880 500 0 0 {name=l59 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} 920 500 2 0 {name=l60 sig_type=std_logic lab=avdd}
T {dummy inverter: loads qt as MP5 loads qb} 970 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 650 0 0 {name=MN6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 620 2 0 {name=l61 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 920 680 2 0 {name=l62 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 880 650 0 0 {name=l63 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} 920 650 2 0 {name=l64 sig_type=std_logic lab=avss}
T {dummy inverter} 970 630 0 0 0.2 0.2 {}
