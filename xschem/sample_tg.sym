v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=track dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=avdd dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=avss dir=inout}
T {@symname} 0 -60 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
T {in} -55 -25 0 0 0.15 0.15 {}
T {out} 55 -25 0 1 0.15 0.15 {}
T {track} -55 -5 0 0 0.15 0.15 {}
T {avdd} -55 15 0 0 0.15 0.15 {}
T {avss} -55 25 0 0 0.15 0.15 {}
