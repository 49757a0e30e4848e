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
B 5 -82.5 -32.5 -77.5 -27.5 {name=clk_in dir=in}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk_in_b dir=in}
L 4 -80 0 -60 0 {}
B 5 -82.5 27.5 -77.5 32.5 {name=code[7:0] dir=in}
L 4 -80 30 -60 30 {}
B 5 77.5 -22.5 82.5 -17.5 {name=clk dir=out}
L 4 60 -20 80 -20 {}
B 5 77.5 17.5 82.5 22.5 {name=clk_b dir=out}
L 4 60 20 80 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {clk_in} -55 -37 0 0 0.15 0.15 {}
T {clk_in_b} -55 -7 0 0 0.15 0.15 {}
T {code[7:0]} -55 23 0 0 0.15 0.15 {}
T {clk} 35 -27 0 0 0.15 0.15 {}
T {clk_b} 25 13 0 0 0.15 0.15 {}
T {@symname} -40 -55 0 0 0.2 0.2 {}
T {@name} -40 65 0 0 0.2 0.2 {}
