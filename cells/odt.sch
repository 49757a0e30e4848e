v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
odt.sch: trimmed 120 ohm termination legs to vdd
------------------------------------------------------------} -200 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -160 -440 0 0 {name=p1 lab=pad}
C {devices/ipin.sym} -160 -400 0 0 {name=p2 lab=en_b[2:0]}
C {devices/ipin.sym} -160 -360 0 0 {name=p3 lab=trim[3:0]}
C {devices/iopin.sym} -160 -320 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -160 -280 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MPbase[2:0]
W=81
L=0.15
nf=8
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
C {devices/lab_pin.sym} 20 -10 0 0 {name=l1 lab=top[2:0]}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l2 lab=en_b[2:0]}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/res_generic_po.sym} 20 120 0 0 {name=Rbase[2:0]
W=4
L=8.78
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=top[2:0]}
C {devices/lab_pin.sym} 20 150 0 0 {name=l6 lab=pad}
T {W=81 nf=8: a third of the base
branch, the same share as every
segment, so all branches track;
a larger share saves pin
capacitance but bends the leg
at the 120 ohm low level} 60 -100 0 0 0.2 0.2 {}
T {W=4 L=8.78: the other two
thirds of the base branch
(161 ohm in all)} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=MPen[2:0]
W=0.84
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
C {devices/lab_pin.sym} 420 -10 0 0 {name=l7 lab=en[2:0]}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l8 lab=en_b[2:0]}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l10 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=MNen[2:0]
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
C {devices/lab_pin.sym} 420 50 0 0 {name=l11 lab=en[2:0]}
C {devices/lab_pin.sym} 380 80 0 0 {name=l12 lab=en_b[2:0]}
C {devices/lab_pin.sym} 420 110 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 420 80 0 0 {name=l14 lab=vss}
T {static gates: minimum sizes} 440 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MPa0[2:0]
W=0.84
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
C {devices/lab_pin.sym} 820 -170 0 0 {name=l15 lab=seg0[2:0]}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l16 lab=en[2:0]}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 -200 0 0 {name=MPb0[2:0]
W=0.84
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
C {devices/lab_pin.sym} 980 -170 0 0 {name=l19 lab=seg0[2:0]}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l20 lab=trim[0]}
C {devices/lab_pin.sym} 980 -230 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -80 0 0 {name=MNa0[2:0]
W=0.84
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
C {devices/lab_pin.sym} 820 -110 0 0 {name=l23 lab=seg0[2:0]}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l24 lab=en[2:0]}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l25 lab=stack0[2:0]}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 40 0 0 {name=MNb0[2:0]
W=0.84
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
C {devices/lab_pin.sym} 820 10 0 0 {name=l27 lab=stack0[2:0]}
C {devices/lab_pin.sym} 780 40 0 0 {name=l28 lab=trim[0]}
C {devices/lab_pin.sym} 820 70 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 820 40 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPseg0[2:0]
W=4.3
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
C {devices/lab_pin.sym} 820 230 0 0 {name=l31 lab=node0[2:0]}
C {devices/lab_pin.sym} 780 200 0 0 {name=l32 lab=seg0[2:0]}
C {devices/lab_pin.sym} 820 170 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 820 200 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/res_generic_po.sym} 820 360 0 0 {name=Rseg0[2:0]
W=0.5
L=18.8
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 330 0 0 {name=l35 lab=node0[2:0]}
C {devices/lab_pin.sym} 820 390 0 0 {name=l36 lab=pad}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MPa1[2:0]
W=0.84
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
C {devices/lab_pin.sym} 1320 -170 0 0 {name=l37 lab=seg1[2:0]}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l38 lab=en[2:0]}
C {devices/lab_pin.sym} 1320 -230 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -200 0 0 {name=MPb1[2:0]
W=0.84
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
C {devices/lab_pin.sym} 1480 -170 0 0 {name=l41 lab=seg1[2:0]}
C {devices/lab_pin.sym} 1440 -200 0 0 {name=l42 lab=trim[1]}
C {devices/lab_pin.sym} 1480 -230 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -80 0 0 {name=MNa1[2:0]
W=0.84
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
C {devices/lab_pin.sym} 1320 -110 0 0 {name=l45 lab=seg1[2:0]}
C {devices/lab_pin.sym} 1280 -80 0 0 {name=l46 lab=en[2:0]}
C {devices/lab_pin.sym} 1320 -50 0 0 {name=l47 lab=stack1[2:0]}
C {devices/lab_pin.sym} 1320 -80 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 40 0 0 {name=MNb1[2:0]
W=0.84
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
C {devices/lab_pin.sym} 1320 10 0 0 {name=l49 lab=stack1[2:0]}
C {devices/lab_pin.sym} 1280 40 0 0 {name=l50 lab=trim[1]}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1320 40 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MPseg1[2:0]
W=4.3
L=0.15
nf=2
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
C {devices/lab_pin.sym} 1320 230 0 0 {name=l53 lab=node1[2:0]}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l54 lab=seg1[2:0]}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/res_generic_po.sym} 1320 360 0 0 {name=Rseg1[2:0]
W=0.5
L=18.8
model=res_generic_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l57 lab=node1[2:0]}
C {devices/lab_pin.sym} 1320 390 0 0 {name=l58 lab=pad}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MPa2[2:0]
W=0.84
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
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l59 lab=seg2[2:0]}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l60 lab=en[2:0]}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l62 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -200 0 0 {name=MPb2[2:0]
W=0.84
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
C {devices/lab_pin.sym} 1980 -170 0 0 {name=l63 lab=seg2[2:0]}
C {devices/lab_pin.sym} 1940 -200 0 0 {name=l64 lab=trim[2]}
C {devices/lab_pin.sym} 1980 -230 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -80 0 0 {name=MNa2[2:0]
W=0.84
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
C {devices/lab_pin.sym} 1820 -110 0 0 {name=l67 lab=seg2[2:0]}
C {devices/lab_pin.sym} 1780 -80 0 0 {name=l68 lab=en[2:0]}
C {devices/lab_pin.sym} 1820 -50 0 0 {name=l69 lab=stack2[2:0]}
C {devices/lab_pin.sym} 1820 -80 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 40 0 0 {name=MNb2[2:0]
W=0.84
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
C {devices/lab_pin.sym} 1820 10 0 0 {name=l71 lab=stack2[2:0]}
C {devices/lab_pin.sym} 1780 40 0 0 {name=l72 lab=trim[2]}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1820 40 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MPseg2[2:0]
W=4.3
L=0.15
nf=2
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
C {devices/lab_pin.sym} 1820 230 0 0 {name=l75 lab=node2[2:0]}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l76 lab=seg2[2:0]}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l78 lab=vdd}
C {sky130_fd_pr/res_generic_po.sym} 1820 360 0 0 {name=Rseg2[2:0]
W=0.5
L=18.8
model=res_generic_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l79 lab=node2[2:0]}
C {devices/lab_pin.sym} 1820 390 0 0 {name=l80 lab=pad}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=MPa3[2:0]
W=0.84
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
C {devices/lab_pin.sym} 2320 -170 0 0 {name=l81 lab=seg3[2:0]}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l82 lab=en[2:0]}
C {devices/lab_pin.sym} 2320 -230 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2320 -200 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -200 0 0 {name=MPb3[2:0]
W=0.84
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
C {devices/lab_pin.sym} 2480 -170 0 0 {name=l85 lab=seg3[2:0]}
C {devices/lab_pin.sym} 2440 -200 0 0 {name=l86 lab=trim[3]}
C {devices/lab_pin.sym} 2480 -230 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -80 0 0 {name=MNa3[2:0]
W=0.84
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
C {devices/lab_pin.sym} 2320 -110 0 0 {name=l89 lab=seg3[2:0]}
C {devices/lab_pin.sym} 2280 -80 0 0 {name=l90 lab=en[2:0]}
C {devices/lab_pin.sym} 2320 -50 0 0 {name=l91 lab=stack3[2:0]}
C {devices/lab_pin.sym} 2320 -80 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 40 0 0 {name=MNb3[2:0]
W=0.84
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
C {devices/lab_pin.sym} 2320 10 0 0 {name=l93 lab=stack3[2:0]}
C {devices/lab_pin.sym} 2280 40 0 0 {name=l94 lab=trim[3]}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2320 40 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 200 0 0 {name=MPseg3[2:0]
W=4.3
L=0.15
nf=2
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
C {devices/lab_pin.sym} 2320 230 0 0 {name=l97 lab=node3[2:0]}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l98 lab=seg3[2:0]}
C {devices/lab_pin.sym} 2320 170 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/res_generic_po.sym} 2320 360 0 0 {name=Rseg3[2:0]
W=0.5
L=18.8
model=res_generic_po
spiceprefix=X
mult=8}
C {devices/lab_pin.sym} 2320 330 0 0 {name=l101 lab=node3[2:0]}
C {devices/lab_pin.sym} 2320 390 0 0 {name=l102 lab=pad}
T {Segments of 2^k units: one unit is W=4.3 nf=2 and W=0.5 L=18.8,
3.0 kohm with the same third in the switch.  A segment is on only
when its leg is enabled and its trim bit is set, so an off leg
shows only junctions at the pad, not the channels of its segments.
Unit 0.33 mS on 6.2 mS of base: the leg spans about 1.8 to 1 of
its conductance over the codes, the corners' spread with two
codes spare at each end, in steps of 3 to 5 %.} 800 420 0 0 0.2 0.2 {}
