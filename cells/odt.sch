v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
odt.sch: switched 120 ohm termination legs to vdd
------------------------------------------------------------} -200 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -160 -160 0 0 {name=p1 lab=pad}
C {devices/ipin.sym} -160 -120 0 0 {name=p2 lab=en_b[2:0]}
C {devices/iopin.sym} -160 -80 0 0 {name=p3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M1[2:0]
W=200
L=0.15
nf=20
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
C {devices/lab_pin.sym} -20 -40 0 0 {name=l1 lab=en_b[2:0]}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l4 lab=leg[2:0]}
T {W=200 nf=20: about 20 ohm on,
a sixth of the leg, so the leg
stays linear over the pad swing} 60 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 20 80 0 0 {name=R1[2:0]
W=6
L=12.45
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 50 0 0 {name=l5 lab=leg[2:0]}
C {devices/lab_pin.sym} 20 110 0 0 {name=l6 lab=pad}
T {W=6 L=12.45: 100 ohm, most of
the leg; 6 um wide for the 11 mA
of one leg at a low pad} 60 60 0 0 0.2 0.2 {}
