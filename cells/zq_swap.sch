v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
zq_swap.sch: input swap for the ZQ comparator
------------------------------------------------------------} -200 -460 0 0 0.3 0.3 {}
C {devices/ipin.sym} -160 -340 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -160 -300 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -160 -260 0 0 {name=p3 lab=swap}
C {devices/opin.sym} -160 -220 0 0 {name=p4 lab=out_p}
C {devices/opin.sym} -160 -180 0 0 {name=p5 lab=out_n}
C {devices/iopin.sym} -160 -140 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -160 -100 0 0 {name=p7 lab=vss}
T {swap low: a to out_p, b to out_n.  swap high: crossed, so a second
search cancels the comparator's offset.} -200 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPinv
W=1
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=swap}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=swap_b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNinv
W=0.5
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
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=swap_b}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=swap}
C {devices/lab_pin.sym} 20 150 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {inverter: static control, minimum
sizes are enough} -40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MNa_p
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=swap_b}
C {devices/lab_pin.sym} 320 30 0 0 {name=l11 lab=out_p}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 120 0 0 {name=MPa_p
W=8
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 90 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} 280 120 0 0 {name=l14 lab=swap}
C {devices/lab_pin.sym} 320 150 0 0 {name=l15 lab=out_p}
C {devices/lab_pin.sym} 320 120 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MNb_n
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l17 lab=b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=swap_b}
C {devices/lab_pin.sym} 620 30 0 0 {name=l19 lab=out_n}
C {devices/lab_pin.sym} 620 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 120 0 0 {name=MPb_n
W=8
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 90 0 0 {name=l21 lab=b}
C {devices/lab_pin.sym} 580 120 0 0 {name=l22 lab=swap}
C {devices/lab_pin.sym} 620 150 0 0 {name=l23 lab=out_n}
C {devices/lab_pin.sym} 620 120 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MNa_n
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l25 lab=a}
C {devices/lab_pin.sym} 880 0 0 0 {name=l26 lab=swap}
C {devices/lab_pin.sym} 920 30 0 0 {name=l27 lab=out_n}
C {devices/lab_pin.sym} 920 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 120 0 0 {name=MPa_n
W=8
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 90 0 0 {name=l29 lab=a}
C {devices/lab_pin.sym} 880 120 0 0 {name=l30 lab=swap_b}
C {devices/lab_pin.sym} 920 150 0 0 {name=l31 lab=out_n}
C {devices/lab_pin.sym} 920 120 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MNb_p
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l33 lab=b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l34 lab=swap}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l35 lab=out_p}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 120 0 0 {name=MPb_p
W=8
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l37 lab=b}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l38 lab=swap_b}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l39 lab=out_p}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l40 lab=vdd}
T {lvt W=8 (PMOS L=0.35, its least): at the 0.86 V common
mode of a cold slow corner at 1.71 V, standard-Vt gates of
W=2 were near off and the comparator input lagged the
stepped zq pin by 57 mV.  Both paths see the same gates, so
their charge injection is common to both inputs} 260 180 0 0 0.2 0.2 {}
