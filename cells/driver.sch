v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
driver.sch: six-leg 40 ohm POD output driver
------------------------------------------------------------} -200 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} -160 -380 0 0 {name=p1 lab=pad}
C {devices/ipin.sym} -160 -340 0 0 {name=p2 lab=pd_g[5:0]}
C {devices/ipin.sym} -160 -300 0 0 {name=p3 lab=pu_g[5:0]}
C {devices/iopin.sym} -160 -260 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -160 -220 0 0 {name=p5 lab=vss}
T {Each leg shares its resistor between the pull-down and the pull-up.
The pull-down of one leg is the zq_leg cell, device for device.} -200 -440 0 0 0.2 0.2 {}

T {legs} -40 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} 0 -200 0 0 {name=R1[5:0]
W=2
L=5
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l1 lab=pad}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l2 lab=leg[5:0]}
T {W=2 L=5: 124 ohm typical, just over
half the leg; 2 um wide for 3.75 mA
a leg at a 0.9 V low level} 40 -230 0 0 0.2 0.2 {}
C {devices/capa.sym} 240 -200 0 0 {name=Cw_pad
m=1
value=10f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 240 -230 0 0 {name=l3 lab=pad}
C {devices/lab_pin.sym} 240 -170 0 0 {name=l4 lab=vss}
T {wire estimate: pad bus over six legs} 280 -210 0 0 0.2 0.2 {}

T {pull-down} -40 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MN0[5:0]
W=5.4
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
C {devices/lab_pin.sym} 20 10 0 0 {name=l5 lab=leg[5:0]}
C {devices/lab_pin.sym} -20 40 0 0 {name=l6 lab=pd_g[0]}
C {devices/lab_pin.sym} 20 70 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 40 0 0 {name=l8 lab=vss}
T {W=5.4: base, alone it leaves the fast
corner above 240 ohm (code 0)} -40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 40 0 0 {name=MN1[5:0]
W=0.6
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
C {devices/lab_pin.sym} 260 10 0 0 {name=l9 lab=leg[5:0]}
C {devices/lab_pin.sym} 220 40 0 0 {name=l10 lab=pd_g[1]}
C {devices/lab_pin.sym} 260 70 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 260 40 0 0 {name=l12 lab=vss}
T {W=0.6: trim unit, 3 % of the leg
per code at typical} 200 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 40 0 0 {name=MN2[5:0]
W=0.6
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 10 0 0 {name=l13 lab=leg[5:0]}
C {devices/lab_pin.sym} 460 40 0 0 {name=l14 lab=pd_g[2]}
C {devices/lab_pin.sym} 500 70 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 500 40 0 0 {name=l16 lab=vss}
T {mult=2: two units} 440 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 40 0 0 {name=MN3[5:0]
W=0.6
L=0.15
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 10 0 0 {name=l17 lab=leg[5:0]}
C {devices/lab_pin.sym} 700 40 0 0 {name=l18 lab=pd_g[3]}
C {devices/lab_pin.sym} 740 70 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 740 40 0 0 {name=l20 lab=vss}
T {mult=4: four units} 680 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 40 0 0 {name=MN4[5:0]
W=0.6
L=0.15
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 10 0 0 {name=l21 lab=leg[5:0]}
C {devices/lab_pin.sym} 940 40 0 0 {name=l22 lab=pd_g[4]}
C {devices/lab_pin.sym} 980 70 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 980 40 0 0 {name=l24 lab=vss}
T {mult=8: eight units} 920 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 40 0 0 {name=MN5[5:0]
W=0.6
L=0.15
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 10 0 0 {name=l25 lab=leg[5:0]}
C {devices/lab_pin.sym} 1180 40 0 0 {name=l26 lab=pd_g[5]}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l28 lab=vss}
T {mult=16: sixteen units; codes 0..31 span
the slow and fast corners with 3 codes spare} 1160 100 0 0 0.2 0.2 {}

T {pull-up, same code, not calibrated} -40 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=MP0[5:0]
W=19
L=0.15
nf=1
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
C {devices/lab_pin.sym} 20 250 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -20 280 0 0 {name=l30 lab=pu_g[0]}
C {devices/lab_pin.sym} 20 310 0 0 {name=l31 lab=leg[5:0]}
C {devices/lab_pin.sym} 20 280 0 0 {name=l32 lab=vdd}
T {W=19: base, the NMOS ratio scaled
by the weaker PMOS} -40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 280 0 0 {name=MP1[5:0]
W=1.95
L=0.15
nf=1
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
C {devices/lab_pin.sym} 260 250 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 220 280 0 0 {name=l34 lab=pu_g[1]}
C {devices/lab_pin.sym} 260 310 0 0 {name=l35 lab=leg[5:0]}
C {devices/lab_pin.sym} 260 280 0 0 {name=l36 lab=vdd}
T {W=1.95: trim unit, about 40 ohm
for six legs at the typical code} 200 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 280 0 0 {name=MP2[5:0]
W=1.95
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 250 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 460 280 0 0 {name=l38 lab=pu_g[2]}
C {devices/lab_pin.sym} 500 310 0 0 {name=l39 lab=leg[5:0]}
C {devices/lab_pin.sym} 500 280 0 0 {name=l40 lab=vdd}
T {mult=2: two units} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 280 0 0 {name=MP3[5:0]
W=1.95
L=0.15
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 250 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 700 280 0 0 {name=l42 lab=pu_g[3]}
C {devices/lab_pin.sym} 740 310 0 0 {name=l43 lab=leg[5:0]}
C {devices/lab_pin.sym} 740 280 0 0 {name=l44 lab=vdd}
T {mult=4: four units} 680 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 280 0 0 {name=MP4[5:0]
W=1.95
L=0.15
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 250 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 940 280 0 0 {name=l46 lab=pu_g[4]}
C {devices/lab_pin.sym} 980 310 0 0 {name=l47 lab=leg[5:0]}
C {devices/lab_pin.sym} 980 280 0 0 {name=l48 lab=vdd}
T {mult=8: eight units} 920 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 280 0 0 {name=MP5[5:0]
W=1.95
L=0.15
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1180 280 0 0 {name=l50 lab=pu_g[5]}
C {devices/lab_pin.sym} 1220 310 0 0 {name=l51 lab=leg[5:0]}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l52 lab=vdd}
T {mult=16: sixteen units} 1160 340 0 0 0.2 0.2 {}

T {gate lines} -40 440 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 520 0 0 {name=Cw_pd[5:0]
m=1
value=10f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 0 490 0 0 {name=l53 lab=pd_g[5:0]}
C {devices/lab_pin.sym} 0 550 0 0 {name=l54 lab=vss}
C {devices/capa.sym} 240 520 0 0 {name=Cw_pu[5:0]
m=1
value=10f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 240 490 0 0 {name=l55 lab=pu_g[5:0]}
C {devices/lab_pin.sym} 240 550 0 0 {name=l56 lab=vss}
T {wire estimate: each gate line runs
about 60 um across the six legs} 40 580 0 0 0.2 0.2 {}
