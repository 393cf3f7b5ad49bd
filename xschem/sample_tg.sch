v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {MN, MP: L = 0.25 um sits at the kit's lowest long-channel threshold, the best
conductance per um of width and per um2 of gate at slow_cold (58 uS/um each vs 18 at 0.13 um).
W = 3.2 um as two 1.6 um fingers with out in the middle: with the NMOS body at the input
the mid-rail conductance at slow_cold is 1.43 times that of a grounded body, so Ron is at most
3.5 kohm (0.3 kohm at the ends) and (Ron,max - Ron,min) x Ctot is 27.6 ns over 0.2 to 1.0 V
against 30 ns. as/ad/ps/pd are set by hand: out is the two inner diffusions (2 x 1.6 x 0.38 um),
in the two end diffusions (2 x 1.6 x 0.34 um).} 40 -520 0 0 0.3 0.3 {}
T {MP bulk on in: no body effect in the dead zone, the
source-side junction never forward biases, and the c0 kick
only forward biases the out side while out > in.} 40 -300 0 0 0.3 0.3 {}
T {MN body: an isolated p-well switched to in while tracking and to avss
while holding. A body tied to in for good clamps the top plate about
0.6 V below the input once the conversion pulls it down.
DISO is the kit's isolbox, a 6.1 x 4.6 um box around MN, MND and the tap,
with its n-well ring on avdd (about 14 fF on the body at zero bias).} 440 -300 0 0 0.3 0.3 {}
T {MND, MPD: dummies of 0.3 x the main width drawn on a neck of the out
diffusion between the two main fingers, so they add no junction of
their own (as, ad, ps and pd near zero; zero would make the kit compute them).
With the NMOS body at in the N and P charges cancel better, and 0.3
holds the injection at 0.24 LSB at fast_hot against 0.3.} 440 -640 0 0 0.3 0.3 {}
T {MBN, MBP, MBT: body switches at near minimum size. The body node is
about 18 fF, so it settles within a few ns at slow_cold. MBP carries the
upper part of the range and MBT the lower.} 1000 -300 0 0 0.3 0.3 {}
T {MI1, MI2: track_b inverter, load is about 1.2 um2
of gate, edges well under 1 ns.} 1000 -640 0 0 0.3 0.3 {}
C {ipin.sym} 40 -120 0 0 {name=p1 lab=in}
C {iopin.sym} 40 -90 0 0 {name=p2 lab=out}
C {ipin.sym} 40 -60 0 0 {name=p3 lab=track}
C {iopin.sym} 40 -30 0 0 {name=p4 lab=avdd}
C {iopin.sym} 40 0 0 0 {name=p5 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MN
l=0.25u
w=3.2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ps=@ps ad=@ad pd=@pd"
as=1.216p
ps=7.92u
ad=1.088p
pd=7.76u
}
C {lab_pin.sym} 220 -130 0 1 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 180 -100 0 0 {name=l2 sig_type=std_logic lab=track}
C {lab_pin.sym} 220 -70 0 1 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 -100 0 1 {name=l4 sig_type=std_logic lab=body}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -100 0 0 {name=MP
l=0.25u
w=3.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ps=@ps ad=@ad pd=@pd"
as=1.216p
ps=7.92u
ad=1.088p
pd=7.76u
}
C {lab_pin.sym} 360 -70 0 1 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 -100 0 0 {name=l6 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 360 -130 0 1 {name=l7 sig_type=std_logic lab=out}
C {lab_pin.sym} 360 -100 0 1 {name=l8 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MND
l=0.25u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ps=@ps ad=@ad pd=@pd"
as=1e-18
ps=1e-12
ad=1e-18
pd=1e-12
}
C {lab_pin.sym} 520 -130 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 480 -100 0 0 {name=l10 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 520 -70 0 1 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 520 -100 0 1 {name=l12 sig_type=std_logic lab=body}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -100 0 0 {name=MPD
l=0.25u
w=0.96u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ps=@ps ad=@ad pd=@pd"
as=1e-18
ps=1e-12
ad=1e-18
pd=1e-12
}
C {lab_pin.sym} 660 -70 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 -100 0 0 {name=l14 sig_type=std_logic lab=track}
C {lab_pin.sym} 660 -130 0 1 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 660 -100 0 1 {name=l16 sig_type=std_logic lab=in}
C {sg13g2_pr/isolbox.sym} 780 -100 0 0 {name=DISO
model=isolbox
l=6.1u
w=4.6u
spiceprefix=X
}
C {lab_pin.sym} 780 -160 0 1 {name=l17 sig_type=std_logic lab=body}
C {lab_pin.sym} 780 -100 0 1 {name=l18 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 780 -40 0 1 {name=l60 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 0 {name=MBN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -90 0 1 {name=l20 sig_type=std_logic lab=body}
C {lab_pin.sym} 980 -60 0 0 {name=l21 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 1020 -30 0 1 {name=l22 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1020 -60 0 1 {name=l23 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -160 0 0 {name=MBP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -130 0 1 {name=l24 sig_type=std_logic lab=body}
C {lab_pin.sym} 980 -160 0 0 {name=l25 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 1020 -190 0 1 {name=l26 sig_type=std_logic lab=in}
C {lab_pin.sym} 1020 -160 0 1 {name=l27 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -160 0 0 {name=MBT
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -190 0 1 {name=l28 sig_type=std_logic lab=in}
C {lab_pin.sym} 1120 -160 0 0 {name=l29 sig_type=std_logic lab=track}
C {lab_pin.sym} 1160 -130 0 1 {name=l30 sig_type=std_logic lab=body}
C {lab_pin.sym} 1160 -160 0 1 {name=l31 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -60 0 0 {name=MI1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -90 0 1 {name=l32 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 1280 -60 0 0 {name=l33 sig_type=std_logic lab=track}
C {lab_pin.sym} 1320 -30 0 1 {name=l34 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1320 -60 0 1 {name=l35 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -160 0 0 {name=MI2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -130 0 1 {name=l36 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 1280 -160 0 0 {name=l37 sig_type=std_logic lab=track}
C {lab_pin.sym} 1320 -190 0 1 {name=l38 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1320 -160 0 1 {name=l39 sig_type=std_logic lab=avdd}
