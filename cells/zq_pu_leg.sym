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
B 5 57.5 -2.5 62.5 2.5 {name=node dir=inout}
L 4 40 0 60 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=pu_g[5:0] dir=in}
L 7 -60 0 -40 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
T {node} 10 -5 0 0 0.15 0.15 {}
T {pu_g[5:0]} -35 -5 0 0 0.15 0.15 {}
T {@symname} -30 -25 0 0 0.2 0.2 {}
T {@name} -30 45 0 0 0.2 0.2 {}
