v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {MN, MP: L = 0.25 um sits at the kit's lowest long-channel threshold, the best
conductance per um of width and per um2 of gate at slow_cold (58 uS/um each vs 18 at 0.13 um).
W = 4.5 um: Ron at most 3.4 kohm at slow_cold (0.3 kohm at the ends), so
(Ron,max - Ron,min) x Ctot is 28 ns over 0.2 to 1.0 V against 30 ns.} 40 -380 0 0 0.3 0.3 {}
T {MP bulk on in: no body effect in the dead zone, the
source-side junction never forward biases, and the c0 kick
only forward biases the out side while out > in.} 40 -240 0 0 0.3 0.3 {}
T {MND, MPD: half-size dummies on the top-plate side,
gates in opposite phase, take back half of each main channel charge.} 440 -240 0 0 0.3 0.3 {}
T {MI1, MI2: track_b inverter, load is about 15 fF
of gate, edges well under 1 ns.} 840 -240 0 0 0.3 0.3 {}
C {ipin.sym} 40 -120 0 0 {name=p1 lab=in}
C {iopin.sym} 40 -90 0 0 {name=p2 lab=out}
C {ipin.sym} 40 -60 0 0 {name=p3 lab=track}
C {iopin.sym} 40 -30 0 0 {name=p4 lab=avdd}
C {iopin.sym} 40 0 0 0 {name=p5 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MN
l=0.25u
w=4.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -130 0 1 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 180 -100 0 0 {name=l2 sig_type=std_logic lab=track}
C {lab_pin.sym} 220 -70 0 1 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 -100 0 1 {name=l4 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -100 0 0 {name=MP
l=0.25u
w=4.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 360 -70 0 1 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 -100 0 0 {name=l6 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 360 -130 0 1 {name=l7 sig_type=std_logic lab=out}
C {lab_pin.sym} 360 -100 0 1 {name=l8 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MND
l=0.25u
w=2.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -130 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 480 -100 0 0 {name=l10 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 520 -70 0 1 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 520 -100 0 1 {name=l12 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -100 0 0 {name=MPD
l=0.25u
w=2.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -70 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 -100 0 0 {name=l14 sig_type=std_logic lab=track}
C {lab_pin.sym} 660 -130 0 1 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 660 -100 0 1 {name=l16 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -60 0 0 {name=MI1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -90 0 1 {name=l17 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 820 -60 0 0 {name=l18 sig_type=std_logic lab=track}
C {lab_pin.sym} 860 -30 0 1 {name=l19 sig_type=std_logic lab=avss}
C {lab_pin.sym} 860 -60 0 1 {name=l20 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -160 0 0 {name=MI2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 -130 0 1 {name=l21 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 820 -160 0 0 {name=l22 sig_type=std_logic lab=track}
C {lab_pin.sym} 860 -190 0 1 {name=l23 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 860 -160 0 1 {name=l24 sig_type=std_logic lab=avdd}
