v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
rx_amp.sch: resistor-loaded NMOS preamplifier ahead of the slicers
------------------------------------------------------------} -200 -360 0 0 0.4 0.4 {}
T {outp - outn = A (in - ref)
tail current set by RB, so the load drop tracks vdd less one Vgs} -200 -240 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -120 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -200 -80 0 0 {name=p2 lab=ref}
C {devices/ipin.sym} -200 -40 0 0 {name=p3 lab=en}
C {devices/opin.sym} -100 -120 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -100 -80 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -100 -40 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -100 0 0 0 {name=p7 lab=vss}

C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=RL1
L=4.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {1.2 k: 0.41 V drop at 0.34 mA a side,
outputs at 1.26 V or more for the slicers} -40 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_1p41.sym} 150 0 0 0 {name=RL2
L=4.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 150 -30 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 150 30 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 130 0 0 0 {name=l6 lab=vss}
T {matches RL1} 110 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M1
W=58
L=0.17
nf=8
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
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 lab=outn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=in}
C {devices/lab_pin.sym} 320 30 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 320 0 0 0 {name=l10 lab=vss}
T {W=58: moderate inversion, low Vgs at 0.42 vdd;
L=0.17 for output resistance, so the gain
holds 4 at ff, 1.71 V and 105 C} 260 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 0 0 0 {name=M2
W=58
L=0.17
nf=8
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
C {devices/lab_pin.sym} 470 -30 0 0 {name=l11 lab=outp}
C {devices/lab_pin.sym} 430 0 0 0 {name=l12 lab=ref}
C {devices/lab_pin.sym} 470 30 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 470 0 0 0 {name=l14 lab=vss}
T {matches M1} 410 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3
W=256
L=0.3
nf=32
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
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l16 lab=bias}
C {devices/lab_pin.sym} 620 30 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l18 lab=vss}
T {W=256: 32 fingers of 8 um, Vdsat under
0.1 V, so the tail holds its current
down to 0.42 vdd} 560 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=MB
W=16
L=0.3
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
C {devices/lab_pin.sym} 770 -30 0 0 {name=l19 lab=bias}
C {devices/lab_pin.sym} 730 0 0 0 {name=l20 lab=bias}
C {devices/lab_pin.sym} 770 30 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 770 0 0 0 {name=l22 lab=vss}
T {W=16: two 8 um fingers in the middle
of M3's row, 1:16 mirror} 710 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 900 0 0 0 {name=RB
L=21.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l23 lab=bias_top}
C {devices/lab_pin.sym} 900 30 0 0 {name=l24 lab=bias}
C {devices/lab_pin.sym} 880 0 0 0 {name=l25 lab=vss}
T {21.8 k: 46 uA reference, same
material as the loads} 860 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1050 0 0 0 {name=MS
W=2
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
C {devices/lab_pin.sym} 1070 -30 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l27 lab=en_b}
C {devices/lab_pin.sym} 1070 30 0 0 {name=l28 lab=bias_top}
C {devices/lab_pin.sym} 1070 0 0 0 {name=l29 lab=vdd}
T {W=2: under 1 % of RB} 1010 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1050 150 0 0 {name=MD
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 120 0 0 {name=l30 lab=bias}
C {devices/lab_pin.sym} 1030 150 0 0 {name=l31 lab=en_b}
C {devices/lab_pin.sym} 1070 180 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1070 150 0 0 {name=l33 lab=vss}
T {W=1: grounds the mirror gate
when disabled, so the tail is off} 1010 210 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MI1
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l35 lab=en}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l36 lab=en_b}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l37 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MI2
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
C {devices/lab_pin.sym} 1220 120 0 0 {name=l38 lab=en_b}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l39 lab=en}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l41 lab=vss}
T {minimum inverter: static en} 1250 120 0 0 0.2 0.2 {}
