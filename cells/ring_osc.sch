v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ring_osc.sch: current-starved ring for the monitor slicer clock
------------------------------------------------------------} -1000 -900 0 0 0.3 0.3 {}
C {devices/ipin.sym} -1000 -750 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -1000 -710 0 0 {name=p2 lab=dither}
C {devices/opin.sym} -900 -750 0 0 {name=p3 lab=clk}
C {devices/iopin.sym} -900 -710 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -900 -670 0 0 {name=p5 lab=vss}
T {bias} -820 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -500 0 0 {name=Minv_p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -530 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -820 -500 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} -780 -470 0 0 {name=l3 lab=en_b}
C {devices/lab_pin.sym} -780 -500 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -800 -400 0 0 {name=Minv_n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -430 0 0 {name=l5 lab=en_b}
C {devices/lab_pin.sym} -820 -400 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} -780 -370 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -780 -400 0 0 {name=l8 lab=vss}
T {en_b drives only
small gates: minimum size} -960 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -500 0 0 {name=Msw W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -530 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -520 -500 0 0 {name=l10 lab=en_b}
C {devices/lab_pin.sym} -480 -470 0 0 {name=l11 lab=rtop}
C {devices/lab_pin.sym} -480 -500 0 0 {name=l12 lab=vdd}
T {W=2: drops about 90 mV,
a tenth of the resistor's} -440 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -480 -380 0 0 {name=R1 L=2.1 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -480 -410 0 0 {name=l13 lab=rtop}
C {devices/lab_pin.sym} -480 -350 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} -500 -380 0 0 {name=l15 lab=vss}
T {L=2.1: about 12 kohm; sets the frequency,
centred in 150 to 400 MHz from the
slow cold corner (154) to the fast one (390)} -440 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -250 0 0 {name=Mnb W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -280 0 0 {name=l16 lab=nb}
C {devices/lab_pin.sym} -520 -250 0 0 {name=l17 lab=nb}
C {devices/lab_pin.sym} -480 -220 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} -480 -250 0 0 {name=l19 lab=vss}
T {W=1 L=0.5: 1:1 with
the starving NMOS} -560 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 -250 0 0 {name=Mnoff W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -330 -280 0 0 {name=l20 lab=nb}
C {devices/lab_pin.sym} -370 -250 0 0 {name=l21 lab=en_b}
C {devices/lab_pin.sym} -330 -220 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} -330 -250 0 0 {name=l23 lab=vss}
T {minimum: holds nb low
in idle, no current} -380 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -500 0 0 {name=Mpb W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -530 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} -220 -500 0 0 {name=l25 lab=pb}
C {devices/lab_pin.sym} -180 -470 0 0 {name=l26 lab=pb}
C {devices/lab_pin.sym} -180 -500 0 0 {name=l27 lab=vdd}
T {W=2 L=0.5: 1:1 with
the starving PMOS} -160 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -50 -500 0 0 {name=Mpoff W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -30 -530 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} -70 -500 0 0 {name=l29 lab=en}
C {devices/lab_pin.sym} -30 -470 0 0 {name=l30 lab=pb}
C {devices/lab_pin.sym} -30 -500 0 0 {name=l31 lab=vdd}
T {minimum: holds pb high
in idle} -10 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -250 0 0 {name=Mmir W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -280 0 0 {name=l32 lab=pb}
C {devices/lab_pin.sym} -220 -250 0 0 {name=l33 lab=nb}
C {devices/lab_pin.sym} -180 -220 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} -180 -250 0 0 {name=l35 lab=vss}
T {W=1 L=0.5: copies the
bias current into pb} -220 -190 0 0 0.2 0.2 {}
T {five starved stages} 180 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=Msp[5:1] W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l37 lab=pb}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l38 lab=sp[5:1]}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l39 lab=vdd}
T {W=2 L=0.5: long channel for a
clean mirror; sets the charge current} 260 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mp[5:1] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l40 lab=sp[5:1]}
C {devices/lab_pin.sym} 180 0 0 0 {name=l41 lab=n[4:1],n[5]}
C {devices/lab_pin.sym} 220 30 0 0 {name=l42 lab=n[5:1]}
C {devices/lab_pin.sym} 220 0 0 0 {name=l43 lab=vdd}
T {W=1: switch only, the
starving PMOS limits} 260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=Mn[5:1] W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l44 lab=n[5:1]}
C {devices/lab_pin.sym} 180 100 0 0 {name=l45 lab=n[4:1],n[5]}
C {devices/lab_pin.sym} 220 130 0 0 {name=l46 lab=sn[5:1]}
C {devices/lab_pin.sym} 220 100 0 0 {name=l47 lab=vss}
T {W=0.5: switch only, the
starving NMOS limits} 260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Msn[5:1] W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l48 lab=sn[5:1]}
C {devices/lab_pin.sym} 180 200 0 0 {name=l49 lab=nb}
C {devices/lab_pin.sym} 220 230 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l51 lab=vss}
T {W=1 L=0.5: mirrors the
bias, sets the discharge current} 260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=Cn[5:1] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 0 {name=l52 lab=n[5:1]}
C {devices/lab_pin.sym} 500 130 0 0 {name=l53 lab=vss}
T {2x2 um, 8 fF: a linear node load
that dwarfs the gates, so the switched
dither load moves the period by a few %} 530 90 0 0 0.2 0.2 {}
T {start-up} 180 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 450 0 0 {name=Mrp[3:1] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 420 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 180 450 0 0 {name=l55 lab=en}
C {devices/lab_pin.sym} 220 480 0 0 {name=l56 lab=n[5],n[3],n[1]}
C {devices/lab_pin.sym} 220 450 0 0 {name=l57 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=Mrn[2:1] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l58 lab=n[4],n[2]}
C {devices/lab_pin.sym} 180 600 0 0 {name=l59 lab=en_b}
C {devices/lab_pin.sym} 220 630 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 220 600 0 0 {name=l61 lab=vss}
T {Idle holds n1..n5 at 1 0 1 0 1, so stage 1 is already
switching when en rises and the ring never waits on
a metastable start.  Minimum size: the stages draw
no current in idle, so nothing fights these.} 260 500 0 0 0.2 0.2 {}
T {dither} 780 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=Md W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l62 lab=dcap}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l63 lab=dither}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l64 lab=n[3]}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l65 lab=vss}
T {W=0.42: 2 kohm into 3 fF is far
below a stage delay} 860 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 50 0 0 {name=Cd model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 20 0 0 {name=l66 lab=dcap}
C {devices/lab_pin.sym} 800 80 0 0 {name=l67 lab=vss}
T {1.2x1.2 um, 3 fF on one of five
nodes: about 4 % slower} 830 40 0 0 0.2 0.2 {}
T {output gate} 1080 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=Ma_p1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l69 lab=n[5]}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l70 lab=clk_b}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l71 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -100 0 0 {name=Ma_p2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -130 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 1230 -100 0 0 {name=l73 lab=en}
C {devices/lab_pin.sym} 1270 -70 0 0 {name=l74 lab=clk_b}
C {devices/lab_pin.sym} 1270 -100 0 0 {name=l75 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 50 0 0 {name=Ma_n1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 20 0 0 {name=l76 lab=clk_b}
C {devices/lab_pin.sym} 1080 50 0 0 {name=l77 lab=n[5]}
C {devices/lab_pin.sym} 1120 80 0 0 {name=l78 lab=nand_mid}
C {devices/lab_pin.sym} 1120 50 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=Ma_n2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l80 lab=nand_mid}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l81 lab=en}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l83 lab=vss}
T {NAND with en, W=1: squares up the slow
ring edge; clk stays low in idle} 1140 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -100 0 0 {name=Mo_p W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 -130 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1430 -100 0 0 {name=l85 lab=clk_b}
C {devices/lab_pin.sym} 1470 -70 0 0 {name=l86 lab=clk}
C {devices/lab_pin.sym} 1470 -100 0 0 {name=l87 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1450 50 0 0 {name=Mo_n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 20 0 0 {name=l88 lab=clk}
C {devices/lab_pin.sym} 1430 50 0 0 {name=l89 lab=clk_b}
C {devices/lab_pin.sym} 1470 80 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1470 50 0 0 {name=l91 lab=vss}
T {W=4/2: under 100 ps edges into
a StrongARM tail gate and wire} 1490 -40 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 50 0 0 {name=Cw_clk value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1600 20 0 0 {name=l92 lab=clk}
C {devices/lab_pin.sym} 1600 80 0 0 {name=l93 lab=vss}
T {wire estimate, 50 um
to the monitor slicer} 1630 40 0 0 0.2 0.2 {}
