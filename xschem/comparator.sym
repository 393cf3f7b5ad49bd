v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inp dir=in}
L 4 -100 -30 -80 -30 {}
T {inp} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=inn dir=in}
L 4 -100 -10 -80 -10 {}
T {inn} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=clk dir=in}
L 4 -100 10 -80 10 {}
T {clk} -75 4 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=outp dir=out}
L 4 80 -30 100 -30 {}
T {outp} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=outn dir=out}
L 4 80 -10 100 -10 {}
T {outn} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=avdd dir=inout}
L 4 80 10 100 10 {}
T {avdd} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=avss dir=inout}
L 4 80 30 100 30 {}
T {avss} 75 24 0 1 0.2 0.2 {}
T {@symname} -75 -70 0 0 0.2 0.2 {}
T {@name} -75 55 0 0 0.2 0.2 {}
