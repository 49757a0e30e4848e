v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
predriver.sch: gated break-before-make gate drive for the driver
------------------------------------------------------------} -200 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -160 -440 0 0 {name=p1 lab=din}
C {devices/ipin.sym} -160 -400 0 0 {name=p2 lab=oe}
C {devices/ipin.sym} -160 -360 0 0 {name=p3 lab=pd_code[4:0]}
C {devices/opin.sym} 200 -440 0 0 {name=p4 lab=pd_g[5:0]}
C {devices/opin.sym} 200 -400 0 0 {name=p5 lab=pu_g[5:0]}
C {devices/iopin.sym} 200 -360 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 200 -320 0 0 {name=p7 lab=vss}
T {The pull-down waits for pu_g[0] high and the pull-up for pd_g[0] low.
The delay line makes the pull-down turn-off as late as the pull-down
turn-on, which waits for the pull-up to turn off, so both pad edges
leave with the same delay.} -200 -280 0 0 0.2 0.2 {}

T {pull-down delay line} -40 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MPD1 W=0.84 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l2 lab=din}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l3 lab=dly1}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MND1 W=0.42 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 0 {name=l5 lab=dly1}
C {devices/lab_pin.sym} -20 40 0 0 {name=l6 lab=din}
C {devices/lab_pin.sym} 20 70 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 40 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -40 0 0 {name=MPD2 W=0.84 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l10 lab=dly1}
C {devices/lab_pin.sym} 220 -10 0 0 {name=l11 lab=dly2}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MND2 W=0.42 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 10 0 0 {name=l13 lab=dly2}
C {devices/lab_pin.sym} 180 40 0 0 {name=l14 lab=dly1}
C {devices/lab_pin.sym} 220 70 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 40 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=MPD3 W=0.84 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l18 lab=dly2}
C {devices/lab_pin.sym} 420 -10 0 0 {name=l19 lab=dly3}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=MND3 W=0.42 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 10 0 0 {name=l21 lab=dly3}
C {devices/lab_pin.sym} 380 40 0 0 {name=l22 lab=dly2}
C {devices/lab_pin.sym} 420 70 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 40 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -40 0 0 {name=MPD4 W=0.84 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l26 lab=dly3}
C {devices/lab_pin.sym} 620 -10 0 0 {name=l27 lab=dly4}
C {devices/lab_pin.sym} 620 -40 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=MND4 W=0.42 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 10 0 0 {name=l29 lab=dly4}
C {devices/lab_pin.sym} 580 40 0 0 {name=l30 lab=dly3}
C {devices/lab_pin.sym} 620 70 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 40 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -40 0 0 {name=MPD5 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 -40 0 0 {name=l34 lab=dly4}
C {devices/lab_pin.sym} 820 -10 0 0 {name=l35 lab=din_late_b}
C {devices/lab_pin.sym} 820 -40 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 40 0 0 {name=MND5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 10 0 0 {name=l37 lab=din_late_b}
C {devices/lab_pin.sym} 780 40 0 0 {name=l38 lab=dly4}
C {devices/lab_pin.sym} 820 70 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 820 40 0 0 {name=l40 lab=vss}
T {L=0.2 minimum inverters: four slow
stages match the pull-up turn-off
(NAND3, inverter, NAND2) at every corner;
the last one sharpens the edge} -40 100 0 0 0.2 0.2 {}

T {pull-down enable} 960 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -40 0 0 {name=MPA1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 980 -40 0 0 {name=l42 lab=din_late_b}
C {devices/lab_pin.sym} 1020 -10 0 0 {name=l43 lab=pd_on_b}
C {devices/lab_pin.sym} 1020 -40 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -40 0 0 {name=MPA2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1080 -40 0 0 {name=l46 lab=pu_g[0]}
C {devices/lab_pin.sym} 1120 -10 0 0 {name=l47 lab=pd_on_b}
C {devices/lab_pin.sym} 1120 -40 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -40 0 0 {name=MPA3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l50 lab=oe}
C {devices/lab_pin.sym} 1220 -10 0 0 {name=l51 lab=pd_on_b}
C {devices/lab_pin.sym} 1220 -40 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 40 0 0 {name=MNA1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 10 0 0 {name=l53 lab=pd_on_b}
C {devices/lab_pin.sym} 980 40 0 0 {name=l54 lab=din_late_b}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l55 lab=pda1}
C {devices/lab_pin.sym} 1020 40 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=MNA2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l57 lab=pda1}
C {devices/lab_pin.sym} 980 120 0 0 {name=l58 lab=pu_g[0]}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l59 lab=pda2}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MNA3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l61 lab=pda2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l62 lab=oe}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l64 lab=vss}
T {W=2: NAND3 into one inverter,
the late input on top} 960 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -40 0 0 {name=MPB W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1380 -40 0 0 {name=l66 lab=pd_on_b}
C {devices/lab_pin.sym} 1420 -10 0 0 {name=l67 lab=pd_on}
C {devices/lab_pin.sym} 1420 -40 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 40 0 0 {name=MNB W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 10 0 0 {name=l69 lab=pd_on}
C {devices/lab_pin.sym} 1380 40 0 0 {name=l70 lab=pd_on_b}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1420 40 0 0 {name=l72 lab=vss}
T {2/4: fanout 4 into the six
pull-down NAND2 inputs} 1360 100 0 0 0.2 0.2 {}

T {pull-up enable: waits for pdz0, the command
that turns pd_g[0] off, which cut 150 ps of
dead time from the rising pad edge} 1560 -140 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1580 -40 0 0 {name=l74 lab=pd_g[0]}
C {devices/lab_pin.sym} 1580 40 0 0 {name=l78 lab=pd_g[0]}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -40 0 0 {name=MPU1 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1780 -40 0 0 {name=l82 lab=pdz0}
C {devices/lab_pin.sym} 1820 -10 0 0 {name=l83 lab=pu_on_b}
C {devices/lab_pin.sym} 1820 -40 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -40 0 0 {name=MPU2 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -70 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1880 -40 0 0 {name=l86 lab=din}
C {devices/lab_pin.sym} 1920 -10 0 0 {name=l87 lab=pu_on_b}
C {devices/lab_pin.sym} 1920 -40 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -40 0 0 {name=MPU3 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1980 -40 0 0 {name=l90 lab=oe}
C {devices/lab_pin.sym} 2020 -10 0 0 {name=l91 lab=pu_on_b}
C {devices/lab_pin.sym} 2020 -40 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 40 0 0 {name=MNU1 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 10 0 0 {name=l93 lab=pu_on_b}
C {devices/lab_pin.sym} 1780 40 0 0 {name=l94 lab=pdz0}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l95 lab=pua1}
C {devices/lab_pin.sym} 1820 40 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 120 0 0 {name=MNU2 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 90 0 0 {name=l97 lab=pua1}
C {devices/lab_pin.sym} 1780 120 0 0 {name=l98 lab=din}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l99 lab=pua2}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MNU3 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l101 lab=pua2}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l102 lab=oe}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l104 lab=vss}
T {W=5: the pull-up turn-off starts here
and sets the pull-down turn-on} 1760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -40 0 0 {name=MPV W=20 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -70 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2280 -40 0 0 {name=l106 lab=pu_on_b}
C {devices/lab_pin.sym} 2320 -10 0 0 {name=l107 lab=pu_on}
C {devices/lab_pin.sym} 2320 -40 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 40 0 0 {name=MNV W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 10 0 0 {name=l109 lab=pu_on}
C {devices/lab_pin.sym} 2280 40 0 0 {name=l110 lab=pu_on_b}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2320 40 0 0 {name=l112 lab=vss}
T {10/20: drives the 150 fF of the
six pull-up NAND2 inputs} 2260 100 0 0 0.2 0.2 {}

T {pull-down code gates} -40 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=MPN0A W=2.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} -20 560 0 0 {name=l114 lab=pd_on}
C {devices/lab_pin.sym} 20 590 0 0 {name=l115 lab=pdz0}
C {devices/lab_pin.sym} 20 560 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 560 0 0 {name=MPN0B W=2.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 530 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 80 560 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 120 590 0 0 {name=l119 lab=pdz0}
C {devices/lab_pin.sym} 120 560 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MNN0A W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l121 lab=pdz0}
C {devices/lab_pin.sym} -20 640 0 0 {name=l122 lab=pd_on}
C {devices/lab_pin.sym} 20 670 0 0 {name=l123 lab=pdm0}
C {devices/lab_pin.sym} 20 640 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MNN0B W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l125 lab=pdm0}
C {devices/lab_pin.sym} -20 720 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 20 750 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 20 720 0 0 {name=l128 lab=vss}
T {base: input tied high so the base
gate has the delay of the trim gates} -40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 560 0 0 {name=MPN1A W=0.76 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 530 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 280 560 0 0 {name=l130 lab=pd_on}
C {devices/lab_pin.sym} 320 590 0 0 {name=l131 lab=pdz1}
C {devices/lab_pin.sym} 320 560 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 560 0 0 {name=MPN1B W=0.76 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 530 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 380 560 0 0 {name=l134 lab=pd_code[0]}
C {devices/lab_pin.sym} 420 590 0 0 {name=l135 lab=pdz1}
C {devices/lab_pin.sym} 420 560 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 640 0 0 {name=MNN1A W=0.48 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 610 0 0 {name=l137 lab=pdz1}
C {devices/lab_pin.sym} 280 640 0 0 {name=l138 lab=pd_on}
C {devices/lab_pin.sym} 320 670 0 0 {name=l139 lab=pdm1}
C {devices/lab_pin.sym} 320 640 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 720 0 0 {name=MNN1B W=0.48 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 690 0 0 {name=l141 lab=pdm1}
C {devices/lab_pin.sym} 280 720 0 0 {name=l142 lab=pd_code[0]}
C {devices/lab_pin.sym} 320 750 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 320 720 0 0 {name=l144 lab=vss}
T {each NAND2 is a sixth of the
final inverter behind it} 260 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 560 0 0 {name=MPN2A W=0.92 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 530 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 580 560 0 0 {name=l146 lab=pd_on}
C {devices/lab_pin.sym} 620 590 0 0 {name=l147 lab=pdz2}
C {devices/lab_pin.sym} 620 560 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 560 0 0 {name=MPN2B W=0.92 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 530 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 680 560 0 0 {name=l150 lab=pd_code[1]}
C {devices/lab_pin.sym} 720 590 0 0 {name=l151 lab=pdz2}
C {devices/lab_pin.sym} 720 560 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 640 0 0 {name=MNN2A W=0.58 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 610 0 0 {name=l153 lab=pdz2}
C {devices/lab_pin.sym} 580 640 0 0 {name=l154 lab=pd_on}
C {devices/lab_pin.sym} 620 670 0 0 {name=l155 lab=pdm2}
C {devices/lab_pin.sym} 620 640 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=MNN2B W=0.58 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 690 0 0 {name=l157 lab=pdm2}
C {devices/lab_pin.sym} 580 720 0 0 {name=l158 lab=pd_code[1]}
C {devices/lab_pin.sym} 620 750 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 620 720 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 560 0 0 {name=MPN3A W=1.28 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 530 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 880 560 0 0 {name=l162 lab=pd_on}
C {devices/lab_pin.sym} 920 590 0 0 {name=l163 lab=pdz3}
C {devices/lab_pin.sym} 920 560 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 560 0 0 {name=MPN3B W=1.28 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 980 560 0 0 {name=l166 lab=pd_code[2]}
C {devices/lab_pin.sym} 1020 590 0 0 {name=l167 lab=pdz3}
C {devices/lab_pin.sym} 1020 560 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 640 0 0 {name=MNN3A W=0.8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 610 0 0 {name=l169 lab=pdz3}
C {devices/lab_pin.sym} 880 640 0 0 {name=l170 lab=pd_on}
C {devices/lab_pin.sym} 920 670 0 0 {name=l171 lab=pdm3}
C {devices/lab_pin.sym} 920 640 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 720 0 0 {name=MNN3B W=0.8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 690 0 0 {name=l173 lab=pdm3}
C {devices/lab_pin.sym} 880 720 0 0 {name=l174 lab=pd_code[2]}
C {devices/lab_pin.sym} 920 750 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 920 720 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 560 0 0 {name=MPN4A W=1.92 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1180 560 0 0 {name=l178 lab=pd_on}
C {devices/lab_pin.sym} 1220 590 0 0 {name=l179 lab=pdz4}
C {devices/lab_pin.sym} 1220 560 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 560 0 0 {name=MPN4B W=1.92 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 530 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1280 560 0 0 {name=l182 lab=pd_code[3]}
C {devices/lab_pin.sym} 1320 590 0 0 {name=l183 lab=pdz4}
C {devices/lab_pin.sym} 1320 560 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=MNN4A W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l185 lab=pdz4}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l186 lab=pd_on}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l187 lab=pdm4}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=MNN4B W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l189 lab=pdm4}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l190 lab=pd_code[3]}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 560 0 0 {name=MPN5A W=3.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 1480 560 0 0 {name=l194 lab=pd_on}
C {devices/lab_pin.sym} 1520 590 0 0 {name=l195 lab=pdz5}
C {devices/lab_pin.sym} 1520 560 0 0 {name=l196 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 560 0 0 {name=MPN5B W=3.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 1580 560 0 0 {name=l198 lab=pd_code[4]}
C {devices/lab_pin.sym} 1620 590 0 0 {name=l199 lab=pdz5}
C {devices/lab_pin.sym} 1620 560 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 640 0 0 {name=MNN5A W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 610 0 0 {name=l201 lab=pdz5}
C {devices/lab_pin.sym} 1480 640 0 0 {name=l202 lab=pd_on}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l203 lab=pdm5}
C {devices/lab_pin.sym} 1520 640 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 720 0 0 {name=MNN5B W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 690 0 0 {name=l205 lab=pdm5}
C {devices/lab_pin.sym} 1480 720 0 0 {name=l206 lab=pd_code[4]}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l208 lab=vss}

T {pull-down gate drivers} -40 1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1160 0 0 {name=MPF0 W=9.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l210 lab=pdz0}
C {devices/lab_pin.sym} 20 1190 0 0 {name=l211 lab=pd_g[0]}
C {devices/lab_pin.sym} 20 1160 0 0 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1240 0 0 {name=MNF0 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1210 0 0 {name=l213 lab=pd_g[0]}
C {devices/lab_pin.sym} -20 1240 0 0 {name=l214 lab=pdz0}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 20 1240 0 0 {name=l216 lab=vss}
T {9.6/3: 100 ps edges into six
5.4 um bases and the wire (60 fF)} -40 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1160 0 0 {name=MPF1 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1130 0 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 280 1160 0 0 {name=l218 lab=pdz1}
C {devices/lab_pin.sym} 320 1190 0 0 {name=l219 lab=pd_g[1]}
C {devices/lab_pin.sym} 320 1160 0 0 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1240 0 0 {name=MNF1 W=0.95 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1210 0 0 {name=l221 lab=pd_g[1]}
C {devices/lab_pin.sym} 280 1240 0 0 {name=l222 lab=pdz1}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 320 1240 0 0 {name=l224 lab=vss}
T {widths scale with each load,
19 to 81 fF, for equal edges} 260 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1160 0 0 {name=MPF2 W=3.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 580 1160 0 0 {name=l226 lab=pdz2}
C {devices/lab_pin.sym} 620 1190 0 0 {name=l227 lab=pd_g[2]}
C {devices/lab_pin.sym} 620 1160 0 0 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1240 0 0 {name=MNF2 W=1.15 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1210 0 0 {name=l229 lab=pd_g[2]}
C {devices/lab_pin.sym} 580 1240 0 0 {name=l230 lab=pdz2}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 620 1240 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1160 0 0 {name=MPF3 W=5.1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1130 0 0 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 880 1160 0 0 {name=l234 lab=pdz3}
C {devices/lab_pin.sym} 920 1190 0 0 {name=l235 lab=pd_g[3]}
C {devices/lab_pin.sym} 920 1160 0 0 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1240 0 0 {name=MNF3 W=1.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1210 0 0 {name=l237 lab=pd_g[3]}
C {devices/lab_pin.sym} 880 1240 0 0 {name=l238 lab=pdz3}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 920 1240 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1160 0 0 {name=MPF4 W=7.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 1180 1160 0 0 {name=l242 lab=pdz4}
C {devices/lab_pin.sym} 1220 1190 0 0 {name=l243 lab=pd_g[4]}
C {devices/lab_pin.sym} 1220 1160 0 0 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1240 0 0 {name=MNF4 W=2.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1210 0 0 {name=l245 lab=pd_g[4]}
C {devices/lab_pin.sym} 1180 1240 0 0 {name=l246 lab=pdz4}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 1220 1240 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1160 0 0 {name=MPF5 W=13 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 1480 1160 0 0 {name=l250 lab=pdz5}
C {devices/lab_pin.sym} 1520 1190 0 0 {name=l251 lab=pd_g[5]}
C {devices/lab_pin.sym} 1520 1160 0 0 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1240 0 0 {name=MNF5 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1210 0 0 {name=l253 lab=pd_g[5]}
C {devices/lab_pin.sym} 1480 1240 0 0 {name=l254 lab=pdz5}
C {devices/lab_pin.sym} 1520 1270 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 1520 1240 0 0 {name=l256 lab=vss}

T {pull-up gate drivers} -40 1660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=MPG0A W=20 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l257 lab=vdd}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l258 lab=pu_on}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l259 lab=pu_g[0]}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l260 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 1760 0 0 {name=MPG0B W=20 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1730 0 0 {name=l261 lab=vdd}
C {devices/lab_pin.sym} 80 1760 0 0 {name=l262 lab=vdd}
C {devices/lab_pin.sym} 120 1790 0 0 {name=l263 lab=pu_g[0]}
C {devices/lab_pin.sym} 120 1760 0 0 {name=l264 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1840 0 0 {name=MNG0A W=15.5 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1810 0 0 {name=l265 lab=pu_g[0]}
C {devices/lab_pin.sym} -20 1840 0 0 {name=l266 lab=pu_on}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l267 lab=pum0}
C {devices/lab_pin.sym} 20 1840 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MNG0B W=15.5 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l269 lab=pum0}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l270 lab=vdd}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l271 lab=vss}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l272 lab=vss}
T {NAND2 final stage: 100 ps edges into
six 19 um bases and the wire (155 fF);
the tied input matches the trim delay} -40 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1760 0 0 {name=MPG1A W=3.8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1730 0 0 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 280 1760 0 0 {name=l274 lab=pu_on}
C {devices/lab_pin.sym} 320 1790 0 0 {name=l275 lab=pu_g[1]}
C {devices/lab_pin.sym} 320 1760 0 0 {name=l276 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1760 0 0 {name=MPG1B W=3.8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l277 lab=vdd}
C {devices/lab_pin.sym} 380 1760 0 0 {name=l278 lab=pd_code[0]}
C {devices/lab_pin.sym} 420 1790 0 0 {name=l279 lab=pu_g[1]}
C {devices/lab_pin.sym} 420 1760 0 0 {name=l280 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1840 0 0 {name=MNG1A W=2.9 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1810 0 0 {name=l281 lab=pu_g[1]}
C {devices/lab_pin.sym} 280 1840 0 0 {name=l282 lab=pu_on}
C {devices/lab_pin.sym} 320 1870 0 0 {name=l283 lab=pum1}
C {devices/lab_pin.sym} 320 1840 0 0 {name=l284 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1920 0 0 {name=MNG1B W=2.9 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1890 0 0 {name=l285 lab=pum1}
C {devices/lab_pin.sym} 280 1920 0 0 {name=l286 lab=pd_code[0]}
C {devices/lab_pin.sym} 320 1950 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 320 1920 0 0 {name=l288 lab=vss}
T {widths scale with each load,
29 to 244 fF, for equal edges} 260 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1760 0 0 {name=MPG2A W=5.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1730 0 0 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 580 1760 0 0 {name=l290 lab=pu_on}
C {devices/lab_pin.sym} 620 1790 0 0 {name=l291 lab=pu_g[2]}
C {devices/lab_pin.sym} 620 1760 0 0 {name=l292 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 1760 0 0 {name=MPG2B W=5.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1730 0 0 {name=l293 lab=vdd}
C {devices/lab_pin.sym} 680 1760 0 0 {name=l294 lab=pd_code[1]}
C {devices/lab_pin.sym} 720 1790 0 0 {name=l295 lab=pu_g[2]}
C {devices/lab_pin.sym} 720 1760 0 0 {name=l296 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1840 0 0 {name=MNG2A W=4.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1810 0 0 {name=l297 lab=pu_g[2]}
C {devices/lab_pin.sym} 580 1840 0 0 {name=l298 lab=pu_on}
C {devices/lab_pin.sym} 620 1870 0 0 {name=l299 lab=pum2}
C {devices/lab_pin.sym} 620 1840 0 0 {name=l300 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1920 0 0 {name=MNG2B W=4.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1890 0 0 {name=l301 lab=pum2}
C {devices/lab_pin.sym} 580 1920 0 0 {name=l302 lab=pd_code[1]}
C {devices/lab_pin.sym} 620 1950 0 0 {name=l303 lab=vss}
C {devices/lab_pin.sym} 620 1920 0 0 {name=l304 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1760 0 0 {name=MPG3A W=9.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1730 0 0 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 880 1760 0 0 {name=l306 lab=pu_on}
C {devices/lab_pin.sym} 920 1790 0 0 {name=l307 lab=pu_g[3]}
C {devices/lab_pin.sym} 920 1760 0 0 {name=l308 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1760 0 0 {name=MPG3B W=9.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1730 0 0 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 980 1760 0 0 {name=l310 lab=pd_code[2]}
C {devices/lab_pin.sym} 1020 1790 0 0 {name=l311 lab=pu_g[3]}
C {devices/lab_pin.sym} 1020 1760 0 0 {name=l312 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1840 0 0 {name=MNG3A W=7.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1810 0 0 {name=l313 lab=pu_g[3]}
C {devices/lab_pin.sym} 880 1840 0 0 {name=l314 lab=pu_on}
C {devices/lab_pin.sym} 920 1870 0 0 {name=l315 lab=pum3}
C {devices/lab_pin.sym} 920 1840 0 0 {name=l316 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1920 0 0 {name=MNG3B W=7.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1890 0 0 {name=l317 lab=pum3}
C {devices/lab_pin.sym} 880 1920 0 0 {name=l318 lab=pd_code[2]}
C {devices/lab_pin.sym} 920 1950 0 0 {name=l319 lab=vss}
C {devices/lab_pin.sym} 920 1920 0 0 {name=l320 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1760 0 0 {name=MPG4A W=16.8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1730 0 0 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 1180 1760 0 0 {name=l322 lab=pu_on}
C {devices/lab_pin.sym} 1220 1790 0 0 {name=l323 lab=pu_g[4]}
C {devices/lab_pin.sym} 1220 1760 0 0 {name=l324 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1760 0 0 {name=MPG4B W=16.8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1730 0 0 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 1280 1760 0 0 {name=l326 lab=pd_code[3]}
C {devices/lab_pin.sym} 1320 1790 0 0 {name=l327 lab=pu_g[4]}
C {devices/lab_pin.sym} 1320 1760 0 0 {name=l328 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1840 0 0 {name=MNG4A W=12.9 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1810 0 0 {name=l329 lab=pu_g[4]}
C {devices/lab_pin.sym} 1180 1840 0 0 {name=l330 lab=pu_on}
C {devices/lab_pin.sym} 1220 1870 0 0 {name=l331 lab=pum4}
C {devices/lab_pin.sym} 1220 1840 0 0 {name=l332 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1920 0 0 {name=MNG4B W=12.9 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1890 0 0 {name=l333 lab=pum4}
C {devices/lab_pin.sym} 1180 1920 0 0 {name=l334 lab=pd_code[3]}
C {devices/lab_pin.sym} 1220 1950 0 0 {name=l335 lab=vss}
C {devices/lab_pin.sym} 1220 1920 0 0 {name=l336 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1760 0 0 {name=MPG5A W=31.7 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1730 0 0 {name=l337 lab=vdd}
C {devices/lab_pin.sym} 1480 1760 0 0 {name=l338 lab=pu_on}
C {devices/lab_pin.sym} 1520 1790 0 0 {name=l339 lab=pu_g[5]}
C {devices/lab_pin.sym} 1520 1760 0 0 {name=l340 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1760 0 0 {name=MPG5B W=31.7 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1730 0 0 {name=l341 lab=vdd}
C {devices/lab_pin.sym} 1580 1760 0 0 {name=l342 lab=pd_code[4]}
C {devices/lab_pin.sym} 1620 1790 0 0 {name=l343 lab=pu_g[5]}
C {devices/lab_pin.sym} 1620 1760 0 0 {name=l344 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1840 0 0 {name=MNG5A W=24.4 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1810 0 0 {name=l345 lab=pu_g[5]}
C {devices/lab_pin.sym} 1480 1840 0 0 {name=l346 lab=pu_on}
C {devices/lab_pin.sym} 1520 1870 0 0 {name=l347 lab=pum5}
C {devices/lab_pin.sym} 1520 1840 0 0 {name=l348 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1920 0 0 {name=MNG5B W=24.4 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1890 0 0 {name=l349 lab=pum5}
C {devices/lab_pin.sym} 1480 1920 0 0 {name=l350 lab=pd_code[4]}
C {devices/lab_pin.sym} 1520 1950 0 0 {name=l351 lab=vss}
C {devices/lab_pin.sym} 1520 1920 0 0 {name=l352 lab=vss}
