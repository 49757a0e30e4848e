v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=code[6:0] dir=in}
L 4 -80 0 -60 0 {}
T {code[6:0]} -55 -7 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=vref dir=out}
L 4 60 0 80 0 {}
T {vref} 30 -7 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {@symname} -30 -50 0 0 0.2 0.2 {}
T {@name} -30 65 0 0 0.2 0.2 {}
