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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MT
l=0.8u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -370 2 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -430 2 0 {name=l2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=clk_int}
C {devices/lab_pin.sym} 20 -400 2 0 {name=l4 sig_type=std_logic lab=avdd}
T {tail switch, thick oxide: its higher threshold leaves about 0.5 V of overdrive, so the pair current rises only 1.6 times from 0.6 V to 0.2 V common mode at tt (2.3 times with a thin-oxide switch) and gm/Id stays nearly level. W/L = 1.25 sets 0.37 uA at slow_cold and 0.6 V, which decides in 127 ns} 70 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M1
l=0.6u
w=2.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -220 2 0 {name=l5 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 20 -280 2 0 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l7 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -250 2 0 {name=l8 sig_type=std_logic lab=tail}
T {input pair: 1.32 um2 a device for 1.9 mV sigma of Vt, which sets the converter offset. The gate area counts in the top-plate parasitic, and W = 2.2 um trades overlap for area so that the input stays within the first cut's 4.7 to 5.2 fF} 70 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2
l=0.6u
w=2.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l9 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l11 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l12 sig_type=std_logic lab=tail}
T {input pair, as M1} 70 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 50 0 0 {name=M3
l=0.5u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 80 2 0 {name=l13 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 20 2 0 {name=l14 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} -20 50 0 0 {name=l15 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 50 2 0 {name=l16 sig_type=std_logic lab=ip}
T {latch PMOS: its offset divides by the integration gain. 1.5 um raises its area without ending integration early, which a wider device does} 70 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M4
l=0.5u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 2 0 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 170 2 0 {name=l18 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 200 2 0 {name=l20 sig_type=std_logic lab=in}
T {latch PMOS, as M3} 70 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=M5
l=0.7u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 320 2 0 {name=l21 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 380 2 0 {name=l22 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -20 350 0 0 {name=l23 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 350 2 0 {name=l24 sig_type=std_logic lab=avss}
T {latch NMOS: 5.6 times the area of the first cut, so its offset is 2.4 times smaller, and its output capacitance lengthens the build-up before it switches} 70 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M6
l=0.7u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 2 0 {name=l25 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 530 2 0 {name=l26 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -20 500 0 0 {name=l27 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 500 2 0 {name=l28 sig_type=std_logic lab=avss}
T {latch NMOS, as M5} 70 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=M7
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -430 2 0 {name=l29 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 920 -370 2 0 {name=l30 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l31 sig_type=std_logic lab=clk_int}
C {devices/lab_pin.sym} 920 -400 2 0 {name=l32 sig_type=std_logic lab=avss}
T {reset: clears the integrating node within a few ns, small to keep leakage and clock load low} 970 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -250 0 0 {name=M8
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -280 2 0 {name=l33 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 920 -220 2 0 {name=l34 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l35 sig_type=std_logic lab=clk_int}
C {devices/lab_pin.sym} 920 -250 2 0 {name=l36 sig_type=std_logic lab=avss}
T {reset, as M7} 970 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=M9
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -130 2 0 {name=l37 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 920 -70 2 0 {name=l38 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l39 sig_type=std_logic lab=clk_int}
C {devices/lab_pin.sym} 920 -100 2 0 {name=l40 sig_type=std_logic lab=avss}
T {output reset low} 970 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=M10
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 20 2 0 {name=l41 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 920 80 2 0 {name=l42 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 880 50 0 0 {name=l43 sig_type=std_logic lab=clk_int}
C {devices/lab_pin.sym} 920 50 2 0 {name=l44 sig_type=std_logic lab=avss}
T {output reset low, as M9} 970 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 250 0 0 {name=C1
model=cap_cmim
w=4.6e-6
l=4.6e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 900 220 2 0 {name=l45 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 900 280 2 0 {name=l46 sig_type=std_logic lab=avss}
T {integrating capacitor, 32.5 fF: with the 14 to 15 fF that the drawn wiring adds to ip and in, the node holds what the first cut held with 46 fF. Noise goes as 4kT gamma / (gm/Id C dV), 0.45 mV target at fast_hot, and the time to decide at slow_cold as C} 970 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=C2
model=cap_cmim
w=4.6e-6
l=4.6e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 900 370 2 0 {name=l47 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 900 430 2 0 {name=l48 sig_type=std_logic lab=avss}
T {integrating capacitor, as C1} 970 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 550 0 0 {name=MK
l=30u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 580 2 0 {name=l49 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 520 2 0 {name=l50 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 880 550 0 0 {name=l51 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 920 550 2 0 {name=l52 sig_type=std_logic lab=avdd}
T {tail keeper, always on: thick oxide and 30 um of length give 23 to 101 nA from ss to ff at -40 C with the tail at 0.7 V. The tail then sits one pair Vsg above the inputs in reset and at avdd while tracking, when the late node holds the pair off, so no phase leaves it to leakage} 970 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MB1P
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -430 2 0 {name=l53 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1820 -370 2 0 {name=l54 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l55 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1820 -400 2 0 {name=l56 sig_type=std_logic lab=avdd}
T {clock buffer, first inverter: the port sees about 2 fF instead of MT, the reset gates and their wiring. Sized as MB2, which it drives with 0.1 to 0.5 ns edges} 1870 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -250 0 0 {name=MB1N
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -280 2 0 {name=l57 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1820 -220 2 0 {name=l58 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l59 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1820 -250 2 0 {name=l60 sig_type=std_logic lab=avss}
T {first inverter, as MB1P} 1870 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MB2P
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -130 2 0 {name=l61 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1820 -70 2 0 {name=l62 sig_type=std_logic lab=clk_int}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l63 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1820 -100 2 0 {name=l64 sig_type=std_logic lab=avdd}
T {clock buffer, second inverter: 0.3/0.5 devices drive the 10 fF of MT, the four reset gates and their wiring with a 0.5 to 0.8 ns reset edge and a 0.2 to 0.3 ns strobe edge (extracted, ff to ss at -40 C), where the boundary cell gives tens of ps, so the latch is never reset by a step that the solver cannot follow. The strobe comes 0.4 to 0.7 ns later} 1870 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 50 0 0 {name=MB2N
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 20 2 0 {name=l65 sig_type=std_logic lab=clk_int}
C {devices/lab_pin.sym} 1820 80 2 0 {name=l66 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1780 50 0 0 {name=l67 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1820 50 2 0 {name=l68 sig_type=std_logic lab=avss}
T {second inverter, as MB2P} 1870 30 0 0 0.2 0.2 {}
