v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p56 lab=s}
C {devices/ipin.sym} -400 -260 0 0 {name=p57 lab=r}
C {devices/opin.sym} -400 -220 0 0 {name=p58 lab=q}
C {devices/iopin.sym} -400 -180 0 0 {name=p59 lab=avdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p60 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -370 2 0 {name=l61 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l62 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 20 -430 2 0 {name=l63 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 -400 2 0 {name=l64 sig_type=std_logic lab=avdd}
T {NOR pull-up, two in series, twice the NMOS width} 70 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -220 2 0 {name=l65 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l66 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 -280 2 0 {name=l67 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 -250 2 0 {name=l68 sig_type=std_logic lab=avdd}
T {NOR pull-up, as MP1} 70 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l69 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l70 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l71 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l72 sig_type=std_logic lab=avss}
T {NOR pull-down: a set or reset input overrides the latch loop} 70 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 20 2 0 {name=l73 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} -20 50 0 0 {name=l74 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 80 2 0 {name=l75 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 50 2 0 {name=l76 sig_type=std_logic lab=avss}
T {NOR pull-down, as MN1} 70 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=MP3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -370 2 0 {name=l77 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l78 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 720 -430 2 0 {name=l79 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 720 -400 2 0 {name=l80 sig_type=std_logic lab=avdd}
T {mirror of MP1, so s and r load the comparator equally} 770 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -250 0 0 {name=MP4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -220 2 0 {name=l81 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l82 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} 720 -280 2 0 {name=l83 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 720 -250 2 0 {name=l84 sig_type=std_logic lab=avdd}
T {mirror of MP2} 770 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=MN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -130 2 0 {name=l85 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l86 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 720 -70 2 0 {name=l87 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 720 -100 2 0 {name=l88 sig_type=std_logic lab=avss}
T {mirror of MN1} 770 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 50 0 0 {name=MN4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 20 2 0 {name=l89 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 680 50 0 0 {name=l90 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} 720 80 2 0 {name=l91 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 720 50 2 0 {name=l92 sig_type=std_logic lab=avss}
T {mirror of MN2} 770 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MP5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 280 2 0 {name=l93 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 250 0 0 {name=l94 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 220 2 0 {name=l95 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 250 2 0 {name=l96 sig_type=std_logic lab=avdd}
T {output inverter, drives the logic's sg13g2_inv_1 and wiring} 70 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 2 0 {name=l97 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 400 0 0 {name=l98 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 430 2 0 {name=l99 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 400 2 0 {name=l100 sig_type=std_logic lab=avss}
T {output inverter} 70 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 250 0 0 {name=MP6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 280 2 0 {name=l101 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 680 250 0 0 {name=l102 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} 720 220 2 0 {name=l103 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 720 250 2 0 {name=l104 sig_type=std_logic lab=avdd}
T {dummy inverter: loads qt as MP5 loads qb} 770 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MN6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 370 2 0 {name=l105 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 680 400 0 0 {name=l106 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} 720 430 2 0 {name=l107 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 720 400 2 0 {name=l108 sig_type=std_logic lab=avss}
T {dummy inverter} 770 380 0 0 0.2 0.2 {}
