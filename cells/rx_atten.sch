v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
rx_atten.sch: pad attenuator ahead of the receive amplifier
------------------------------------------------------------} -200 -360 0 0 0.4 0.4 {}
T {out = 0.55 pad + 0.337 vdd, so every POD level keeps 13 codes from a DAC end,
8 with the driver and termination 4 % apart; legs 0.55 : 0.337 : 0.113 in conductance,
switches sized into the vdd and vss legs} -200 -240 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -120 0 0 {name=p1 lab=pad}
C {devices/ipin.sym} -200 -80 0 0 {name=p2 lab=en}
C {devices/opin.sym} -100 -120 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -100 -80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -100 -40 0 0 {name=p5 lab=vss}

C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=RP
L=5.85
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=pad}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {1.6 k: pad leg, sets
Rin >= 3 k at the fast corner} -40 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 150 0 0 0 {name=CP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 -30 0 0 {name=l4 lab=pad}
C {devices/lab_pin.sym} 150 30 0 0 {name=l5 lab=out}
T {105 fF: about 1.5x the out node load,
so the divider stays flat past 4 GHz} 110 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_1p41.sym} 350 0 0 0 {name=RV
L=9.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 350 -30 0 0 {name=l6 lab=vdd_leg}
C {devices/lab_pin.sym} 350 30 0 0 {name=l7 lab=out}
C {devices/lab_pin.sym} 330 0 0 0 {name=l8 lab=vss}
T {2.5 k: vdd leg less the
switch resistance} 310 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_1p41.sym} 500 0 0 0 {name=RS
L=32.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 500 30 0 0 {name=l10 lab=vss_leg}
C {devices/lab_pin.sym} 480 0 0 0 {name=l11 lab=vss}
T {7.8 k: vss leg less the
switch resistance} 460 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 650 0 0 0 {name=MP
W=20
L=0.15
nf=4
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
C {devices/lab_pin.sym} 670 -30 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 630 0 0 0 {name=l13 lab=en_b}
C {devices/lab_pin.sym} 670 30 0 0 {name=l14 lab=vdd_leg}
C {devices/lab_pin.sym} 670 0 0 0 {name=l15 lab=vdd}
T {W=20: about 110 ohm on,
4 % of its leg} 610 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN
W=4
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
C {devices/lab_pin.sym} 820 -30 0 0 {name=l16 lab=vss_leg}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 lab=en}
C {devices/lab_pin.sym} 820 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l19 lab=vss}
T {W=4: about 110 ohm on,
1 % of its leg} 760 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 950 0 0 0 {name=MI1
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
C {devices/lab_pin.sym} 970 -30 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 930 0 0 0 {name=l21 lab=en}
C {devices/lab_pin.sym} 970 30 0 0 {name=l22 lab=en_b}
C {devices/lab_pin.sym} 970 0 0 0 {name=l23 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 950 150 0 0 {name=MI2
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
C {devices/lab_pin.sym} 970 120 0 0 {name=l24 lab=en_b}
C {devices/lab_pin.sym} 930 150 0 0 {name=l25 lab=en}
C {devices/lab_pin.sym} 970 180 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 970 150 0 0 {name=l27 lab=vss}
T {minimum inverter: drives
only the switch gate, static en} 1000 120 0 0 0.2 0.2 {}

C {devices/capa.sym} 150 200 0 0 {name=Cw_out value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 150 170 0 0 {name=l28 lab=out}
C {devices/lab_pin.sym} 150 230 0 0 {name=l29 lab=vss}
T {wire estimate: route to the
amplifier input} 190 190 0 0 0.2 0.2 {}
