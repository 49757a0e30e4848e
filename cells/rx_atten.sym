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
B 5 -82.5 -22.5 -77.5 -17.5 {name=pad dir=in}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=en dir=in}
L 4 -80 20 -60 20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
L 4 60 -20 80 -20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {pad} -55 -27 0 0 0.15 0.15 {}
T {en} -55 13 0 0 0.15 0.15 {}
T {out} 35 -27 0 0 0.15 0.15 {}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} -40 65 0 0 0.2 0.2 {}
