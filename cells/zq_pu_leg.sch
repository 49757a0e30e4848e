v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
zq_pu_leg.sch: one driver pull-up leg for the pull-up calibration
------------------------------------------------------------} -200 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -160 -440 0 0 {name=p1 lab=node}
C {devices/ipin.sym} -160 -400 0 0 {name=p2 lab=pu_g[5:0]}
C {devices/iopin.sym} -160 -320 0 0 {name=p3 lab=vdd}
T {Devices and sizes match one pull-up leg of the driver cell exactly:
each branch's poly and its PMOS, which pu_g turns on when low.} -200 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 -200 0 0 {name=Rbase
W=2
L=10.27
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l4 lab=node}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l5 lab=base}
T {W=2 L=10.27: the base branch's poly
of the driver leg} 40 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=MPbase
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
C {devices/lab_pin.sym} 20 10 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -20 40 0 0 {name=l7 lab=pu_g[0]}
C {devices/lab_pin.sym} 20 70 0 0 {name=l8 lab=base}
C {devices/lab_pin.sym} 20 40 0 0 {name=l9 lab=vdd}
T {W=32 nf=2: as the driver's base} -40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 300 -200 0 0 {name=Rtrim0
W=0.35
L=41.94
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l10 lab=node}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l11 lab=trim0}
T {W=0.35 L=41.94: LSB} 340 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 40 0 0 {name=MPtrim0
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
C {devices/lab_pin.sym} 320 10 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 280 40 0 0 {name=l13 lab=pu_g[1]}
C {devices/lab_pin.sym} 320 70 0 0 {name=l14 lab=trim0}
C {devices/lab_pin.sym} 320 40 0 0 {name=l15 lab=vdd}
T {W=1.01 nf=2} 260 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 600 -200 0 0 {name=Rtrim1
W=0.5
L=30.23
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l16 lab=node}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l17 lab=trim1}
T {W=0.5 L=30.23} 640 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 40 0 0 {name=MPtrim1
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
C {devices/lab_pin.sym} 620 10 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 580 40 0 0 {name=l19 lab=pu_g[2]}
C {devices/lab_pin.sym} 620 70 0 0 {name=l20 lab=trim1}
C {devices/lab_pin.sym} 620 40 0 0 {name=l21 lab=vdd}
T {W=1.74 nf=2} 560 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 900 -200 0 0 {name=Rtrim2
W=0.7
L=21.93
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l22 lab=node}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l23 lab=trim2}
T {W=0.7 L=21.93} 940 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 40 0 0 {name=MPtrim2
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
C {devices/lab_pin.sym} 920 10 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 880 40 0 0 {name=l25 lab=pu_g[3]}
C {devices/lab_pin.sym} 920 70 0 0 {name=l26 lab=trim2}
C {devices/lab_pin.sym} 920 40 0 0 {name=l27 lab=vdd}
T {W=3.45 nf=2} 860 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1200 -200 0 0 {name=Rtrim3
W=1
L=17.01
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l28 lab=node}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l29 lab=trim3}
T {W=1 L=17.01} 1240 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 40 0 0 {name=MPtrim3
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
C {devices/lab_pin.sym} 1220 10 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1180 40 0 0 {name=l31 lab=pu_g[4]}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l32 lab=trim3}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l33 lab=vdd}
T {W=7.25 nf=2} 1160 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1500 -200 0 0 {name=Rtrim4
W=1.4
L=12.27
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l34 lab=node}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l35 lab=trim4}
T {W=1.4 L=12.27: MSB} 1540 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 40 0 0 {name=MPtrim4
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
C {devices/lab_pin.sym} 1520 10 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1480 40 0 0 {name=l37 lab=pu_g[5]}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l38 lab=trim4}
C {devices/lab_pin.sym} 1520 40 0 0 {name=l39 lab=vdd}
T {W=14.65 nf=2} 1460 100 0 0 0.2 0.2 {}
