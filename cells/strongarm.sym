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
L 4 60 -80 60 280 {}
L 4 60 280 -60 280 {}
L 4 -60 280 -60 -80 {}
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
B 5 -2.5 297.5 2.5 302.5 {name=vss dir=inout}
L 4 0 280 0 300 {}
B 5 77.5 77.5 82.5 82.5 {name=set_b dir=inout}
L 4 60 80 80 80 {}
T {set_b} 5 73 0 0 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=reset_b dir=inout}
L 4 60 100 80 100 {}
T {reset_b} 5 93 0 0 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=set dir=inout}
L 4 60 120 80 120 {}
T {set} 5 113 0 0 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=reset dir=inout}
L 4 60 140 80 140 {}
T {reset} 5 133 0 0 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=set_buf_b dir=inout}
L 4 60 160 80 160 {}
T {set_buf_b} 5 153 0 0 0.2 0.2 {}
B 5 77.5 177.5 82.5 182.5 {name=reset_buf_b dir=inout}
L 4 60 180 80 180 {}
T {reset_buf_b} 5 173 0 0 0.2 0.2 {}
B 5 77.5 197.5 82.5 202.5 {name=drain_p dir=inout}
L 4 60 200 80 200 {}
T {drain_p} 5 193 0 0 0.2 0.2 {}
B 5 77.5 217.5 82.5 222.5 {name=drain_n dir=inout}
L 4 60 220 80 220 {}
T {drain_n} 5 213 0 0 0.2 0.2 {}
B 5 77.5 237.5 82.5 242.5 {name=tail dir=inout}
L 4 60 240 80 240 {}
T {tail} 5 233 0 0 0.2 0.2 {}
T {@symname} -30 -70 0 0 0.2 0.2 {}
T {@name} -30 285 0 0 0.2 0.2 {}
