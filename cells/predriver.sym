v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -60 50 -60 {}
L 4 50 -60 50 60 {}
L 4 50 60 -50 60 {}
L 4 -50 60 -50 -60 {}
B 5 -72.5 -42.5 -67.5 -37.5 {name=din dir=in}
L 4 -70 -40 -50 -40 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=oe dir=in}
L 4 -70 0 -50 0 {}
B 5 -72.5 37.5 -67.5 42.5 {name=pd_code[4:0] dir=in}
L 7 -70 40 -50 40 {}
B 5 -72.5 47.5 -67.5 52.5 {name=pu_code[4:0] dir=in}
L 7 -70 50 -50 50 {}
B 5 67.5 -22.5 72.5 -17.5 {name=pd_g[5:0] dir=out}
L 7 50 -20 70 -20 {}
B 5 67.5 17.5 72.5 22.5 {name=pu_g[5:0] dir=out}
L 7 50 20 70 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {din} -45 -45 0 0 0.15 0.15 {}
T {oe} -45 -5 0 0 0.15 0.15 {}
T {pd_code[4:0]} -45 35 0 0 0.15 0.15 {}
T {pu_code[4:0]} -45 45 0 0 0.15 0.15 {}
T {pd_g[5:0]} 5 -25 0 0 0.15 0.15 {}
T {pu_g[5:0]} 5 15 0 0 0.15 0.15 {}
T {@symname} -40 -55 0 0 0.2 0.2 {}
T {@name} -40 65 0 0 0.2 0.2 {}
