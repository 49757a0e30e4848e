v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=a dir=in}
L 4 -60 -40 -40 -40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=b dir=in}
L 4 -60 0 -40 0 {}
B 5 -62.5 37.5 -57.5 42.5 {name=swap dir=in}
L 4 -60 40 -40 40 {}
B 5 57.5 -22.5 62.5 -17.5 {name=out_p dir=out}
L 4 40 -20 60 -20 {}
B 5 57.5 17.5 62.5 22.5 {name=out_n dir=out}
L 4 40 20 60 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -60 0 -80 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {a} -35 -45 0 0 0.15 0.15 {}
T {b} -35 -5 0 0 0.15 0.15 {}
T {swap} -35 35 0 0 0.15 0.15 {}
T {out_p} 5 -25 0 0 0.15 0.15 {}
T {out_n} 5 15 0 0 0.15 0.15 {}
T {@symname} -30 -75 0 0 0.2 0.2 {}
T {@name} -30 65 0 0 0.2 0.2 {}
