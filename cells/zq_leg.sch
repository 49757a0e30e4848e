v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
zq_leg.sch: one driver pull-down leg for the ZQ pin
------------------------------------------------------------} -200 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -160 -440 0 0 {name=p1 lab=zq}
C {devices/ipin.sym} -160 -400 0 0 {name=p2 lab=pd_g[5:0]}
C {devices/iopin.sym} -160 -280 0 0 {name=p3 lab=vss}
T {Devices and sizes match one pull-down leg of the driver cell exactly.
Each branch carries its own poly, so the code trims poly and NMOS
spread together and the NMOS stays a fifth of every branch.} -200 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 -200 0 0 {name=Rbase
W=2
L=10.27
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l4 lab=zq}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l5 lab=base}
T {W=2 L=10.27: 254 ohm typical, 4/5 of
the base branch; 2 um for 2.5 mA} 40 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MNbase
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
C {devices/lab_pin.sym} 20 10 0 0 {name=l6 lab=base}
C {devices/lab_pin.sym} -20 40 0 0 {name=l7 lab=pd_g[0]}
C {devices/lab_pin.sym} 20 70 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 20 40 0 0 {name=l9 lab=vss}
T {W=9.7 nf=2: 1/5 of the branch, so
the leg moves about 3 % from
0.5 to 0.2 VDDQ; folded for the pin} -40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 300 -200 0 0 {name=Rtrim0
W=0.35
L=41.94
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l10 lab=zq}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l11 lab=trim0}
T {W=0.35 L=41.94: LSB; every trim
length set in simulation to twice
the branch below within 1 %} 340 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=MNtrim0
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
C {devices/lab_pin.sym} 320 10 0 0 {name=l12 lab=trim0}
C {devices/lab_pin.sym} 280 40 0 0 {name=l13 lab=pd_g[1]}
C {devices/lab_pin.sym} 320 70 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 320 40 0 0 {name=l15 lab=vss}
T {W=0.42: LSB, smallest device} 260 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 600 -200 0 0 {name=Rtrim1
W=0.5
L=30.23
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l16 lab=zq}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l17 lab=trim1}
T {W=0.5 L=30.23: twice trim0} 640 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=MNtrim1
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
C {devices/lab_pin.sym} 620 10 0 0 {name=l18 lab=trim1}
C {devices/lab_pin.sym} 580 40 0 0 {name=l19 lab=pd_g[2]}
C {devices/lab_pin.sym} 620 70 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 620 40 0 0 {name=l21 lab=vss}
T {W=0.72: twice trim0 in the branch} 560 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 900 -200 0 0 {name=Rtrim2
W=0.7
L=21.93
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l22 lab=zq}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l23 lab=trim2}
T {W=0.7 L=21.93: twice trim1} 940 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 40 0 0 {name=MNtrim2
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
C {devices/lab_pin.sym} 920 10 0 0 {name=l24 lab=trim2}
C {devices/lab_pin.sym} 880 40 0 0 {name=l25 lab=pd_g[3]}
C {devices/lab_pin.sym} 920 70 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 920 40 0 0 {name=l27 lab=vss}
T {W=1.44 nf=2} 860 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1200 -200 0 0 {name=Rtrim3
W=1
L=17.01
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l28 lab=zq}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l29 lab=trim3}
T {W=1 L=17.01: twice trim2} 1240 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 40 0 0 {name=MNtrim3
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
C {devices/lab_pin.sym} 1220 10 0 0 {name=l30 lab=trim3}
C {devices/lab_pin.sym} 1180 40 0 0 {name=l31 lab=pd_g[4]}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l33 lab=vss}
T {W=2.86 nf=2} 1160 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1500 -200 0 0 {name=Rtrim4
W=1.4
L=12.27
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l34 lab=zq}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l35 lab=trim4}
T {W=1.4 L=12.27: MSB, sixteen LSBs;
1 mA at 0.9 V} 1540 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 40 0 0 {name=MNtrim4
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
C {devices/lab_pin.sym} 1520 10 0 0 {name=l36 lab=trim4}
C {devices/lab_pin.sym} 1480 40 0 0 {name=l37 lab=pd_g[5]}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1520 40 0 0 {name=l39 lab=vss}
T {W=5.72 nf=2: codes 0..31 cover
-34 % to +43 % device spread} 1460 100 0 0 0.2 0.2 {}
