v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=track dir=in}
L 4 -100 -80 -80 -80 {}
T {track} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=top_p dir=inout}
L 4 -100 -60 -80 -60 {}
T {top_p} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=top_n dir=inout}
L 4 -100 -40 -80 -40 {}
T {top_n} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=late_p dir=out}
L 4 80 -80 100 -80 {}
T {late_p} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=late_n dir=out}
L 4 80 -60 100 -60 {}
T {late_n} 75 -66 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=botp[8:5] dir=in}
L 4 -100 0 -80 0 {}
T {botp[8:5]} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=botn[8:5] dir=in}
L 4 -100 20 -80 20 {}
T {botn[8:5]} -75 14 0 0 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=avdd dir=inout}
L 4 80 60 100 60 {}
T {avdd} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=avss dir=inout}
L 4 80 80 100 80 {}
T {avss} 75 74 0 1 0.2 0.2 {}
T {@symname} 0 -120 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
