v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 57.5 -2.5 62.5 2.5 {name=pad dir=inout}
L 4 40 0 60 0 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=en_b[2:0] dir=in}
L 7 -60 -10 -40 -10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=trim[3:0] dir=in}
L 7 -60 10 -40 10 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {pad} 10 -5 0 0 0.15 0.15 {}
T {en_b[2:0]} -35 -15 0 0 0.15 0.15 {}
T {trim[3:0]} -35 5 0 0 0.15 0.15 {}
T {@symname} -30 -35 0 0 0.2 0.2 {}
T {@name} -30 45 0 0 0.2 0.2 {}
