v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=track}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=top_p}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=top_n}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=late_p}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=late_n}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=botp[8:5]}
C {devices/ipin.sym} -400 -60 0 0 {name=p7 lab=botn[8:5]}
C {devices/iopin.sym} -400 -20 0 0 {name=p8 lab=avdd}
C {devices/iopin.sym} -400 20 0 0 {name=p9 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MD1P
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -370 2 0 {name=l1 sig_type=std_logic lab=track_m}
C {devices/lab_pin.sym} 20 -430 2 0 {name=l2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 20 -400 2 0 {name=l4 sig_type=std_logic lab=avdd}
T {delay stage: L = 1 um gives about 0.3 to 1 ns a stage over the corners, so join closes only once the sampling gate has opened, which track_b does within about 0.2 ns} 70 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MD1N
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -280 2 0 {name=l5 sig_type=std_logic lab=track_m}
C {devices/lab_pin.sym} 20 -220 2 0 {name=l6 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l7 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 20 -250 2 0 {name=l8 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MD2P
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l9 sig_type=std_logic lab=track_d}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l10 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l11 sig_type=std_logic lab=track_m}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l12 sig_type=std_logic lab=avdd}
T {delay stage, as MD1P} 70 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MD2N
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 20 2 0 {name=l13 sig_type=std_logic lab=track_d}
C {devices/lab_pin.sym} 20 80 2 0 {name=l14 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -20 50 0 0 {name=l15 sig_type=std_logic lab=track_m}
C {devices/lab_pin.sym} 20 50 2 0 {name=l16 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MJ1P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 2 0 {name=l17 sig_type=std_logic lab=join_s}
C {devices/lab_pin.sym} 20 170 2 0 {name=l18 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 20 200 2 0 {name=l20 sig_type=std_logic lab=avdd}
T {join = NOR(track, track_d): falls as soon as track rises, rises one delay after it falls. PMOS at twice the width for the series pair} 70 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=MJ2P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 380 2 0 {name=l21 sig_type=std_logic lab=join}
C {devices/lab_pin.sym} 20 320 2 0 {name=l22 sig_type=std_logic lab=join_s}
C {devices/lab_pin.sym} -20 350 0 0 {name=l23 sig_type=std_logic lab=track_d}
C {devices/lab_pin.sym} 20 350 2 0 {name=l24 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MJ1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 2 0 {name=l25 sig_type=std_logic lab=join}
C {devices/lab_pin.sym} 20 530 2 0 {name=l26 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -20 500 0 0 {name=l27 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 20 500 2 0 {name=l28 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MJ2N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 620 2 0 {name=l29 sig_type=std_logic lab=join}
C {devices/lab_pin.sym} 20 680 2 0 {name=l30 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -20 650 0 0 {name=l31 sig_type=std_logic lab=track_d}
C {devices/lab_pin.sym} 20 650 2 0 {name=l32 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MJBP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 830 2 0 {name=l33 sig_type=std_logic lab=join_b}
C {devices/lab_pin.sym} 20 770 2 0 {name=l34 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l35 sig_type=std_logic lab=join}
C {devices/lab_pin.sym} 20 800 2 0 {name=l36 sig_type=std_logic lab=avdd}
T {join_b for the PMOS of the join gates} 70 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 950 0 0 {name=MJBN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 920 2 0 {name=l37 sig_type=std_logic lab=join_b}
C {devices/lab_pin.sym} 20 980 2 0 {name=l38 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -20 950 0 0 {name=l39 sig_type=std_logic lab=join}
C {devices/lab_pin.sym} 20 950 2 0 {name=l40 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MH1P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -370 2 0 {name=l41 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 620 -430 2 0 {name=l42 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l43 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 620 -400 2 0 {name=l44 sig_type=std_logic lab=avdd}
T {hold_b = NAND(track, track_d): rises as soon as track falls, falls one delay after it rises, so the hold switches never overlap the join gates} 670 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=MH2P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -220 2 0 {name=l45 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 620 -280 2 0 {name=l46 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l47 sig_type=std_logic lab=track_d}
C {devices/lab_pin.sym} 620 -250 2 0 {name=l48 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MH1N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -130 2 0 {name=l49 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 620 -70 2 0 {name=l50 sig_type=std_logic lab=hold_s}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l51 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 620 -100 2 0 {name=l52 sig_type=std_logic lab=avss}
T {NMOS at twice the width for the series pair} 670 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=MH2N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 20 2 0 {name=l53 sig_type=std_logic lab=hold_s}
C {devices/lab_pin.sym} 620 80 2 0 {name=l54 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 580 50 0 0 {name=l55 sig_type=std_logic lab=track_d}
C {devices/lab_pin.sym} 620 50 2 0 {name=l56 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=MJNp
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -430 2 0 {name=l57 sig_type=std_logic lab=late_p}
C {devices/lab_pin.sym} 1220 -370 2 0 {name=l58 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l59 sig_type=std_logic lab=join}
C {devices/lab_pin.sym} 1220 -400 2 0 {name=l60 sig_type=std_logic lab=avss}
T {join gate: the comparator kickback crosses it at every strobe, so its Ron mismatch sets an offset that drifts with common mode. 1.2 um keeps that drift at 0.225 mV sigma over 10 seeds (0.74 mV at 0.3 um) against the 0.39 mV budget, and its top-side junction stays well inside 3.5 fF} 1270 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=MJPp
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -220 2 0 {name=l61 sig_type=std_logic lab=late_p}
C {devices/lab_pin.sym} 1220 -280 2 0 {name=l62 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l63 sig_type=std_logic lab=join_b}
C {devices/lab_pin.sym} 1220 -250 2 0 {name=l64 sig_type=std_logic lab=avdd}
T {one device of the gate conducts over the 0.2 to 1.0 V that the top plate sees} 1270 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MHp
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -70 2 0 {name=l65 sig_type=std_logic lab=late_p}
C {devices/lab_pin.sym} 1220 -130 2 0 {name=l66 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l67 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1220 -100 2 0 {name=l68 sig_type=std_logic lab=avdd}
T {hold switch: the late node sits at avdd while tracking, the same on both sides, so the comparator pair is off and no charge of the input reaches the late node} 1270 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 50 0 0 {name=CL8p
model=cap_cmim
w=3.2e-6
l=3.2e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200 20 2 0 {name=l69 sig_type=std_logic lab=late_p}
C {devices/lab_pin.sym} 1200 80 2 0 {name=l70 sig_type=std_logic lab=botp[8]}
T {late weight of bit 8: one array unit, 1/256 of the bit} 1270 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CL7p
model=cap_cmim
w=2.25e-6
l=2.25e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 2 0 {name=l71 sig_type=std_logic lab=late_p}
C {devices/lab_pin.sym} 1200 230 2 0 {name=l72 sig_type=std_logic lab=botp[7]}
T {late weight of bit 7: half a unit, 2.25 um square (7.95 fF at tt)} 1270 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 350 0 0 {name=CL6p
model=cap_cmim
w=1.575e-6
l=1.575e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200 320 2 0 {name=l73 sig_type=std_logic lab=late_p}
C {devices/lab_pin.sym} 1200 380 2 0 {name=l74 sig_type=std_logic lab=botp[6]}
T {late weight of bit 6: a quarter unit, 1.575 um square (3.97 fF)} 1270 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=CL5p
model=cap_cmim
w=1.145e-6
l=1.145e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200 470 2 0 {name=l75 sig_type=std_logic lab=late_p}
C {devices/lab_pin.sym} 1200 530 2 0 {name=l76 sig_type=std_logic lab=botp[5]}
T {late weight of bit 5: the smallest legal MIM (MIM.a 1.14 um, MIM.f 1.30 um2), 0.135 unit where an eighth would be 0.125} 1270 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=MJNn
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -430 2 0 {name=l77 sig_type=std_logic lab=late_n}
C {devices/lab_pin.sym} 1820 -370 2 0 {name=l78 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l79 sig_type=std_logic lab=join}
C {devices/lab_pin.sym} 1820 -400 2 0 {name=l80 sig_type=std_logic lab=avss}
T {join gate, as on the p side} 1870 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -250 0 0 {name=MJPn
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -220 2 0 {name=l81 sig_type=std_logic lab=late_n}
C {devices/lab_pin.sym} 1820 -280 2 0 {name=l82 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l83 sig_type=std_logic lab=join_b}
C {devices/lab_pin.sym} 1820 -250 2 0 {name=l84 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MHn
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -70 2 0 {name=l85 sig_type=std_logic lab=late_n}
C {devices/lab_pin.sym} 1820 -130 2 0 {name=l86 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l87 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1820 -100 2 0 {name=l88 sig_type=std_logic lab=avdd}
T {hold switch, as on the p side} 1870 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 50 0 0 {name=CL8n
model=cap_cmim
w=3.2e-6
l=3.2e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1800 20 2 0 {name=l89 sig_type=std_logic lab=late_n}
C {devices/lab_pin.sym} 1800 80 2 0 {name=l90 sig_type=std_logic lab=botn[8]}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=CL7n
model=cap_cmim
w=2.25e-6
l=2.25e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1800 170 2 0 {name=l91 sig_type=std_logic lab=late_n}
C {devices/lab_pin.sym} 1800 230 2 0 {name=l92 sig_type=std_logic lab=botn[7]}
C {sg13g2_pr/cap_cmim.sym} 1800 350 0 0 {name=CL6n
model=cap_cmim
w=1.575e-6
l=1.575e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1800 320 2 0 {name=l93 sig_type=std_logic lab=late_n}
C {devices/lab_pin.sym} 1800 380 2 0 {name=l94 sig_type=std_logic lab=botn[6]}
C {sg13g2_pr/cap_cmim.sym} 1800 500 0 0 {name=CL5n
model=cap_cmim
w=1.145e-6
l=1.145e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1800 470 2 0 {name=l95 sig_type=std_logic lab=late_n}
C {devices/lab_pin.sym} 1800 530 2 0 {name=l96 sig_type=std_logic lab=botn[5]}
