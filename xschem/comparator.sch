v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=avdd}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MT
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -370 2 0 {name=l8 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l9 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -430 2 0 {name=l10 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 -400 2 0 {name=l11 sig_type=std_logic lab=avdd}
T {tail switch, long and narrow: its on-resistance caps the pair current at 0.2 V common mode (tail near 0.65 V at fast_hot), which keeps gm/Id of the pair high} 70 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M1
l=0.35u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -220 2 0 {name=l12 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l13 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -280 2 0 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -250 2 0 {name=l15 sig_type=std_logic lab=tail}
T {input pair: L = 0.35 um gives the most current near threshold at slow_cold, W = 3 um meets 150 ns there at 0.6 V common mode for 5 to 7 fF of gate} 70 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2
l=0.35u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l16 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l17 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l18 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l19 sig_type=std_logic lab=tail}
T {input pair, as M1} 70 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 50 0 0 {name=M3
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 80 2 0 {name=l20 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 50 0 0 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 20 2 0 {name=l22 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 20 50 2 0 {name=l23 sig_type=std_logic lab=ip}
T {latch PMOS: its threshold ends integration, long for matching because its offset divides by the integration gain only} 70 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M4
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 2 0 {name=l24 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l25 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 170 2 0 {name=l26 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 200 2 0 {name=l27 sig_type=std_logic lab=in}
T {latch PMOS, as M3} 70 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=M5
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 320 2 0 {name=l28 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 350 0 0 {name=l29 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 380 2 0 {name=l30 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 350 2 0 {name=l31 sig_type=std_logic lab=avss}
T {latch NMOS: regenerates once the outputs pass its threshold, long for matching} 70 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M6
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 2 0 {name=l32 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 500 0 0 {name=l33 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 530 2 0 {name=l34 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 500 2 0 {name=l35 sig_type=std_logic lab=avss}
T {latch NMOS, as M5} 70 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -400 0 0 {name=M7
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -430 2 0 {name=l36 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l37 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 720 -370 2 0 {name=l38 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 720 -400 2 0 {name=l39 sig_type=std_logic lab=avss}
T {reset: clears 60 fF within a few ns, small to keep leakage and clock load low} 770 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -250 0 0 {name=M8
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -280 2 0 {name=l40 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l41 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 720 -220 2 0 {name=l42 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 720 -250 2 0 {name=l43 sig_type=std_logic lab=avss}
T {reset, as M7} 770 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=M9
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -130 2 0 {name=l44 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l45 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 720 -70 2 0 {name=l46 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 720 -100 2 0 {name=l47 sig_type=std_logic lab=avss}
T {output reset low} 770 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 50 0 0 {name=M10
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 20 2 0 {name=l48 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 680 50 0 0 {name=l49 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 720 80 2 0 {name=l50 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 720 50 2 0 {name=l51 sig_type=std_logic lab=avss}
T {output reset low, as M9} 770 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 250 0 0 {name=C1
model=cap_cmim
w=6.3e-6
l=6.3e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 220 2 0 {name=l52 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 700 280 2 0 {name=l53 sig_type=std_logic lab=avss}
T {integrating capacitor, about 60 fF: sets noise as 4kT gamma / (gm/Id C dV), 0.45 mV target at fast_hot} 770 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 400 0 0 {name=C2
model=cap_cmim
w=6.3e-6
l=6.3e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 370 2 0 {name=l54 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 700 430 2 0 {name=l55 sig_type=std_logic lab=avss}
T {integrating capacitor, as C1} 770 380 0 0 0.2 0.2 {}
