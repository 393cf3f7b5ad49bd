v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=s dir=in}
L 4 -100 -20 -80 -20 {}
T {s} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=r dir=in}
L 4 -100 0 -80 0 {}
T {r} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=q dir=out}
L 4 80 -20 100 -20 {}
T {q} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=avdd dir=inout}
L 4 80 0 100 0 {}
T {avdd} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=avss dir=inout}
L 4 80 20 100 20 {}
T {avss} 75 14 0 1 0.2 0.2 {}
T {@symname} -75 -60 0 0 0.2 0.2 {}
T {@name} -75 45 0 0 0.2 0.2 {}
