v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
L 4 -80 -40 -60 -40 {}
T {inp} -55 -47 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inn dir=in}
L 4 -80 0 -60 0 {}
T {inn} -55 -7 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=clk dir=in}
L 4 -80 40 -60 40 {}
T {clk} -55 33 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
L 4 60 -20 80 -20 {}
T {outp} 25 -27 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=out}
L 4 60 20 80 20 {}
T {outn} 25 13 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {@symname} -30 -70 0 0 0.2 0.2 {}
T {@name} -30 85 0 0 0.2 0.2 {}
