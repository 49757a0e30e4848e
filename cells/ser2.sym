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
B 5 -72.5 -42.5 -67.5 -37.5 {name=d_even dir=in}
L 4 -70 -40 -50 -40 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=d_odd dir=in}
L 4 -70 -20 -50 -20 {}
B 5 -72.5 17.5 -67.5 22.5 {name=clk dir=in}
L 4 -70 20 -50 20 {}
B 5 -72.5 37.5 -67.5 42.5 {name=clk_b dir=in}
L 4 -70 40 -50 40 {}
B 5 67.5 -2.5 72.5 2.5 {name=dout dir=out}
L 4 50 0 70 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {d_even} -45 -45 0 0 0.15 0.15 {}
T {d_odd} -45 -25 0 0 0.15 0.15 {}
T {clk} -45 15 0 0 0.15 0.15 {}
T {clk_b} -45 35 0 0 0.15 0.15 {}
T {dout} 20 -5 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 65 0 0 0.2 0.2 {}
