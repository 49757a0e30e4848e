v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
driver.sch: six-leg 40 ohm POD output driver
------------------------------------------------------------} -200 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -160 -440 0 0 {name=p1 lab=pad}
C {devices/ipin.sym} -160 -400 0 0 {name=p2 lab=pd_g[5:0]}
C {devices/ipin.sym} -160 -360 0 0 {name=p3 lab=pu_g[5:0]}
C {devices/iopin.sym} -160 -320 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -160 -280 0 0 {name=p5 lab=vss}
T {Each leg is six branches in parallel, a base and five binary trims,
each a poly resistor from the pad to a node that an NMOS pulls down
and a PMOS pulls up.  The pull-down of one leg is the zq_leg cell and
its pull-up the zq_pu_leg cell, device for device.} -200 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 -200 0 0 {name=Rbase[5:0]
W=2
L=10.27
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l6 lab=pad}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l7 lab=base[5:0]}
T {W=2 L=10.27: 254 ohm typical, 4/5 of
the base branch; 2 um for 2.5 mA} 40 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MNbase[5:0]
W=9.7
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 10 0 0 {name=l8 lab=base[5:0]}
C {devices/lab_pin.sym} -20 40 0 0 {name=l9 lab=pd_g[0]}
C {devices/lab_pin.sym} 20 70 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 20 40 0 0 {name=l11 lab=vss}
T {W=9.7 nf=2: 1/5 of the branch, so
the leg moves about 3 % from
0.5 to 0.2 VDDQ; folded for the pin} -40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=MPbase[5:0]
W=32
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 250 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} -20 280 0 0 {name=l13 lab=pu_g[0]}
C {devices/lab_pin.sym} 20 310 0 0 {name=l14 lab=base[5:0]}
C {devices/lab_pin.sym} 20 280 0 0 {name=l15 lab=vdd}
T {W=32 nf=2: the widest that keeps the
pin within 600 fF at the slow corner;
puts 240 ohm a leg at code 17 typical} -40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 300 -200 0 0 {name=Rtrim0[5:0]
W=0.35
L=41.94
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l16 lab=pad}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l17 lab=trim0[5:0]}
T {W=0.35 L=41.94: LSB; every trim
length set in simulation to twice
the branch below within 1 %} 340 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=MNtrim0[5:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 10 0 0 {name=l18 lab=trim0[5:0]}
C {devices/lab_pin.sym} 280 40 0 0 {name=l19 lab=pd_g[1]}
C {devices/lab_pin.sym} 320 70 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 320 40 0 0 {name=l21 lab=vss}
T {W=0.42: LSB, smallest device} 260 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 280 0 0 {name=MPtrim0[5:0]
W=1.01
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 250 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 280 280 0 0 {name=l23 lab=pu_g[1]}
C {devices/lab_pin.sym} 320 310 0 0 {name=l24 lab=trim0[5:0]}
C {devices/lab_pin.sym} 320 280 0 0 {name=l25 lab=vdd}
T {W=1.01 nf=2: LSB} 260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 600 -200 0 0 {name=Rtrim1[5:0]
W=0.5
L=30.23
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l26 lab=pad}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l27 lab=trim1[5:0]}
T {W=0.5 L=30.23: twice trim0} 640 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=MNtrim1[5:0]
W=0.72
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 10 0 0 {name=l28 lab=trim1[5:0]}
C {devices/lab_pin.sym} 580 40 0 0 {name=l29 lab=pd_g[2]}
C {devices/lab_pin.sym} 620 70 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 620 40 0 0 {name=l31 lab=vss}
T {W=0.72: twice trim0 in the branch} 560 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 280 0 0 {name=MPtrim1[5:0]
W=1.74
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 250 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 580 280 0 0 {name=l33 lab=pu_g[2]}
C {devices/lab_pin.sym} 620 310 0 0 {name=l34 lab=trim1[5:0]}
C {devices/lab_pin.sym} 620 280 0 0 {name=l35 lab=vdd}
T {W=1.74 nf=2} 560 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 900 -200 0 0 {name=Rtrim2[5:0]
W=0.7
L=21.93
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l36 lab=pad}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l37 lab=trim2[5:0]}
T {W=0.7 L=21.93: twice trim1} 940 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 40 0 0 {name=MNtrim2[5:0]
W=1.44
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 10 0 0 {name=l38 lab=trim2[5:0]}
C {devices/lab_pin.sym} 880 40 0 0 {name=l39 lab=pd_g[3]}
C {devices/lab_pin.sym} 920 70 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 920 40 0 0 {name=l41 lab=vss}
T {W=1.44 nf=2} 860 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 280 0 0 {name=MPtrim2[5:0]
W=3.45
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 250 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 880 280 0 0 {name=l43 lab=pu_g[3]}
C {devices/lab_pin.sym} 920 310 0 0 {name=l44 lab=trim2[5:0]}
C {devices/lab_pin.sym} 920 280 0 0 {name=l45 lab=vdd}
T {W=3.45 nf=2} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1200 -200 0 0 {name=Rtrim3[5:0]
W=1
L=17.01
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l46 lab=pad}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l47 lab=trim3[5:0]}
T {W=1 L=17.01: twice trim2} 1240 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 40 0 0 {name=MNtrim3[5:0]
W=2.86
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 10 0 0 {name=l48 lab=trim3[5:0]}
C {devices/lab_pin.sym} 1180 40 0 0 {name=l49 lab=pd_g[4]}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l51 lab=vss}
T {W=2.86 nf=2} 1160 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 280 0 0 {name=MPtrim3[5:0]
W=7.25
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1180 280 0 0 {name=l53 lab=pu_g[4]}
C {devices/lab_pin.sym} 1220 310 0 0 {name=l54 lab=trim3[5:0]}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l55 lab=vdd}
T {W=7.25 nf=2: each trim width set in
simulation to twice the branch below} 1160 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1500 -200 0 0 {name=Rtrim4[5:0]
W=1.4
L=12.27
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l56 lab=pad}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l57 lab=trim4[5:0]}
T {W=1.4 L=12.27: MSB, sixteen LSBs;
1 mA at 0.9 V} 1540 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 40 0 0 {name=MNtrim4[5:0]
W=5.72
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 10 0 0 {name=l58 lab=trim4[5:0]}
C {devices/lab_pin.sym} 1480 40 0 0 {name=l59 lab=pd_g[5]}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1520 40 0 0 {name=l61 lab=vss}
T {W=5.72 nf=2: codes 0..31 cover
-34 % to +43 % device spread} 1460 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 280 0 0 {name=MPtrim4[5:0]
W=14.65
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1480 280 0 0 {name=l63 lab=pu_g[5]}
C {devices/lab_pin.sym} 1520 310 0 0 {name=l64 lab=trim4[5:0]}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l65 lab=vdd}
T {W=14.65 nf=2: codes 0..31 cover
-36 % to +29 % device spread} 1460 340 0 0 0.2 0.2 {}
T {pull-up, own code (pu_code)} -40 200 0 0 0.3 0.3 {}
C {devices/capa.sym} -300 -200 0 0 {name=Cw_pad
m=1
value=10f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} -300 -230 0 0 {name=l66 lab=pad}
C {devices/lab_pin.sym} -300 -170 0 0 {name=l67 lab=vss}
T {wire estimate: pad bus over six legs} -380 -140 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 520 0 0 {name=Cw_pd[5:0]
m=1
value=10f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 0 490 0 0 {name=l68 lab=pd_g[5:0]}
C {devices/lab_pin.sym} 0 550 0 0 {name=l69 lab=vss}
C {devices/capa.sym} 240 520 0 0 {name=Cw_pu[5:0]
m=1
value=10f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 240 490 0 0 {name=l70 lab=pu_g[5:0]}
C {devices/lab_pin.sym} 240 550 0 0 {name=l71 lab=vss}
T {wire estimate: each gate line runs
about 60 um across the six legs} 40 580 0 0 0.2 0.2 {}
