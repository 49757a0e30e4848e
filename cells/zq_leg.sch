v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
zq_leg.sch: one driver pull-down leg for the ZQ pin
------------------------------------------------------------} -200 -340 0 0 0.3 0.3 {}
C {devices/iopin.sym} -160 -220 0 0 {name=p1 lab=zq}
C {devices/ipin.sym} -160 -180 0 0 {name=p2 lab=pd_g[5:0]}
C {devices/iopin.sym} -160 -140 0 0 {name=p3 lab=vss}
T {Devices and sizes match one pull-down leg of the driver cell exactly.} -200 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 -120 0 0 {name=R1
W=2
L=5
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l1 lab=zq}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l2 lab=leg}
T {W=2 L=5: 124 ohm typical, just over
half the leg; 2 um wide for 3.75 mA
at a 0.9 V low level} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MN0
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
C {devices/lab_pin.sym} 20 10 0 0 {name=l3 lab=leg}
C {devices/lab_pin.sym} -20 40 0 0 {name=l4 lab=pd_g[0]}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 20 40 0 0 {name=l6 lab=vss}
T {W=5.4: base, alone it leaves the fast
corner above 240 ohm (code 0)} -40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MN1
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
C {devices/lab_pin.sym} 220 10 0 0 {name=l7 lab=leg}
C {devices/lab_pin.sym} 180 40 0 0 {name=l8 lab=pd_g[1]}
C {devices/lab_pin.sym} 220 70 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 220 40 0 0 {name=l10 lab=vss}
T {W=0.6: trim unit, 3 % of the leg
per code at typical} 160 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=MN2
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
C {devices/lab_pin.sym} 420 10 0 0 {name=l11 lab=leg}
C {devices/lab_pin.sym} 380 40 0 0 {name=l12 lab=pd_g[2]}
C {devices/lab_pin.sym} 420 70 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 420 40 0 0 {name=l14 lab=vss}
T {mult=2: two units} 360 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=MN3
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
C {devices/lab_pin.sym} 620 10 0 0 {name=l15 lab=leg}
C {devices/lab_pin.sym} 580 40 0 0 {name=l16 lab=pd_g[3]}
C {devices/lab_pin.sym} 620 70 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 620 40 0 0 {name=l18 lab=vss}
T {mult=4: four units} 560 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 40 0 0 {name=MN4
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
C {devices/lab_pin.sym} 820 10 0 0 {name=l19 lab=leg}
C {devices/lab_pin.sym} 780 40 0 0 {name=l20 lab=pd_g[4]}
C {devices/lab_pin.sym} 820 70 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 820 40 0 0 {name=l22 lab=vss}
T {mult=8: eight units} 760 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 40 0 0 {name=MN5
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
C {devices/lab_pin.sym} 1020 10 0 0 {name=l23 lab=leg}
C {devices/lab_pin.sym} 980 40 0 0 {name=l24 lab=pd_g[5]}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1020 40 0 0 {name=l26 lab=vss}
T {mult=16: sixteen units; codes 0..31 span
the slow and fast corners with 3 codes spare} 960 100 0 0 0.2 0.2 {}
