v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
predriver.sch: gate drive of the driver, both sides from din
------------------------------------------------------------} -200 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -160 -440 0 0 {name=p1 lab=din}
C {devices/ipin.sym} -160 -400 0 0 {name=p2 lab=oe}
C {devices/ipin.sym} -160 -360 0 0 {name=p3 lab=pd_code[4:0]}
C {devices/ipin.sym} -160 -320 0 0 {name=p8 lab=pu_code[4:0]}
C {devices/opin.sym} 200 -440 0 0 {name=p4 lab=pd_g[5:0]}
C {devices/opin.sym} 200 -400 0 0 {name=p5 lab=pu_g[5:0]}
C {devices/iopin.sym} 200 -360 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 200 -320 0 0 {name=p7 lab=vss}
T {Both sides switch on din itself, and the pull-down side is the dual
of the pull-up side (NOR for NAND), so the two track over the corners.
The side that turns off crosses mid-supply 0 to 20 ps after the side
that turns on, at both pad edges, because a line left undriven while
it still charges loses I x Z0 at once.  The switching input of each
final stage sits at the supply end of its stack, so its load on the
shared command does not change with the code.} -200 -280 0 0 0.2 0.2 {}
T {oe and code inverters} -40 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MPE W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l2 lab=oe_b}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l3 lab=oe}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MNE W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 0 {name=l5 lab=oe_b}
C {devices/lab_pin.sym} 20 70 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 40 0 0 {name=l7 lab=oe}
C {devices/lab_pin.sym} 20 40 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -40 0 0 {name=MPC0 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 220 -10 0 0 {name=l10 lab=pd_code_b0}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l11 lab=pd_code[0]}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MNC0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 10 0 0 {name=l13 lab=pd_code_b0}
C {devices/lab_pin.sym} 220 70 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 180 40 0 0 {name=l15 lab=pd_code[0]}
C {devices/lab_pin.sym} 220 40 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=MPC1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 420 -10 0 0 {name=l18 lab=pd_code_b1}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l19 lab=pd_code[1]}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=MNC1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 10 0 0 {name=l21 lab=pd_code_b1}
C {devices/lab_pin.sym} 420 70 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 380 40 0 0 {name=l23 lab=pd_code[1]}
C {devices/lab_pin.sym} 420 40 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -40 0 0 {name=MPC2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 620 -10 0 0 {name=l26 lab=pd_code_b2}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l27 lab=pd_code[2]}
C {devices/lab_pin.sym} 620 -40 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=MNC2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 10 0 0 {name=l29 lab=pd_code_b2}
C {devices/lab_pin.sym} 620 70 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 580 40 0 0 {name=l31 lab=pd_code[2]}
C {devices/lab_pin.sym} 620 40 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -40 0 0 {name=MPC3 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 820 -10 0 0 {name=l34 lab=pd_code_b3}
C {devices/lab_pin.sym} 780 -40 0 0 {name=l35 lab=pd_code[3]}
C {devices/lab_pin.sym} 820 -40 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 40 0 0 {name=MNC3 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 10 0 0 {name=l37 lab=pd_code_b3}
C {devices/lab_pin.sym} 820 70 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 780 40 0 0 {name=l39 lab=pd_code[3]}
C {devices/lab_pin.sym} 820 40 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -40 0 0 {name=MPC4 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1020 -10 0 0 {name=l42 lab=pd_code_b4}
C {devices/lab_pin.sym} 980 -40 0 0 {name=l43 lab=pd_code[4]}
C {devices/lab_pin.sym} 1020 -40 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 40 0 0 {name=MNC4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 10 0 0 {name=l45 lab=pd_code_b4}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 980 40 0 0 {name=l47 lab=pd_code[4]}
C {devices/lab_pin.sym} 1020 40 0 0 {name=l48 lab=vss}
T {oe_b static, minimum size; each code inverter
holds the gates of its NOR2 code devices} -40 100 0 0 0.2 0.2 {}
T {pull-up command: NAND2(din, oe), inverter} -40 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPU1 W=4.14 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 20 430 0 0 {name=l50 lab=pu_on_b}
C {devices/lab_pin.sym} -20 400 0 0 {name=l51 lab=din}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MPU2 W=4.14 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 120 430 0 0 {name=l54 lab=pu_on_b}
C {devices/lab_pin.sym} 80 400 0 0 {name=l55 lab=oe}
C {devices/lab_pin.sym} 120 400 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNU1 W=4.12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l57 lab=pu_on_b}
C {devices/lab_pin.sym} 20 510 0 0 {name=l58 lab=pua}
C {devices/lab_pin.sym} -20 480 0 0 {name=l59 lab=din}
C {devices/lab_pin.sym} 20 480 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MNU2 W=4.12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l61 lab=pua}
C {devices/lab_pin.sym} 20 590 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} -20 560 0 0 {name=l63 lab=oe}
C {devices/lab_pin.sym} 20 560 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPV W=16.54 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 320 430 0 0 {name=l66 lab=pu_on}
C {devices/lab_pin.sym} 280 400 0 0 {name=l67 lab=pu_on_b}
C {devices/lab_pin.sym} 320 400 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=MNV W=13.9 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 450 0 0 {name=l69 lab=pu_on}
C {devices/lab_pin.sym} 320 510 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 280 480 0 0 {name=l71 lab=pu_on_b}
C {devices/lab_pin.sym} 320 480 0 0 {name=l72 lab=vss}
T {4.14/4.12 and 16.54/13.9: pull-up on and off
delays, tuned with the pull-down command's} -40 620 0 0 0.2 0.2 {}
T {pull-down command: NOR2(din, oe_b), inverter} 560 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MPN2 W=9.44 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 620 430 0 0 {name=l74 lab=pdn}
C {devices/lab_pin.sym} 580 400 0 0 {name=l75 lab=oe_b}
C {devices/lab_pin.sym} 620 400 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=MPN1 W=9.44 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 450 0 0 {name=l77 lab=pdn}
C {devices/lab_pin.sym} 620 510 0 0 {name=l78 lab=pd_on}
C {devices/lab_pin.sym} 580 480 0 0 {name=l79 lab=din}
C {devices/lab_pin.sym} 620 480 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 560 0 0 {name=MNN1 W=5.22 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 530 0 0 {name=l81 lab=pd_on}
C {devices/lab_pin.sym} 620 590 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 580 560 0 0 {name=l83 lab=din}
C {devices/lab_pin.sym} 620 560 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 560 0 0 {name=MNN2 W=5.22 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 530 0 0 {name=l85 lab=pd_on}
C {devices/lab_pin.sym} 720 590 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 680 560 0 0 {name=l87 lab=oe_b}
C {devices/lab_pin.sym} 720 560 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MPW W=16.61 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 920 430 0 0 {name=l90 lab=pd_on_b}
C {devices/lab_pin.sym} 880 400 0 0 {name=l91 lab=pd_on}
C {devices/lab_pin.sym} 920 400 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MNW W=9.44 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 450 0 0 {name=l93 lab=pd_on_b}
C {devices/lab_pin.sym} 920 510 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 880 480 0 0 {name=l95 lab=pd_on}
C {devices/lab_pin.sym} 920 480 0 0 {name=l96 lab=vss}
T {9.44/5.22 and 16.61/9.44: pull-down on and off
delays, tuned with the pull-up command's} 560 620 0 0 0.2 0.2 {}
T {pull-up gate drivers: NAND2(pu_on, pu_code)} -40 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPG0A W=36.95 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l98 lab=pu_g[0]}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l99 lab=pu_on}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=MPG0B W=36.95 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 970 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 120 1030 0 0 {name=l102 lab=pu_g[0]}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 120 1000 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=MNG0B W=20.67 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l105 lab=pu_g[0]}
C {devices/lab_pin.sym} 20 1110 0 0 {name=l106 lab=pum0}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1160 0 0 {name=MNG0A W=20.67 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l109 lab=pum0}
C {devices/lab_pin.sym} 20 1190 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l111 lab=pu_on}
C {devices/lab_pin.sym} 20 1160 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MPG1A W=3.1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l114 lab=pu_g[1]}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l115 lab=pu_on}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MPG1B W=3.1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l118 lab=pu_g[1]}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l119 lab=pu_code[0]}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1080 0 0 {name=MNG1B W=2.21 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1050 0 0 {name=l121 lab=pu_g[1]}
C {devices/lab_pin.sym} 320 1110 0 0 {name=l122 lab=pum1}
C {devices/lab_pin.sym} 280 1080 0 0 {name=l123 lab=pu_code[0]}
C {devices/lab_pin.sym} 320 1080 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1160 0 0 {name=MNG1A W=2.21 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1130 0 0 {name=l125 lab=pum1}
C {devices/lab_pin.sym} 320 1190 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 280 1160 0 0 {name=l127 lab=pu_on}
C {devices/lab_pin.sym} 320 1160 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MPG2A W=4.01 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l130 lab=pu_g[2]}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l131 lab=pu_on}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 1000 0 0 {name=MPG2B W=4.01 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l134 lab=pu_g[2]}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l135 lab=pu_code[1]}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1080 0 0 {name=MNG2B W=2.78 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1050 0 0 {name=l137 lab=pu_g[2]}
C {devices/lab_pin.sym} 620 1110 0 0 {name=l138 lab=pum2}
C {devices/lab_pin.sym} 580 1080 0 0 {name=l139 lab=pu_code[1]}
C {devices/lab_pin.sym} 620 1080 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1160 0 0 {name=MNG2A W=2.78 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l141 lab=pum2}
C {devices/lab_pin.sym} 620 1190 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 580 1160 0 0 {name=l143 lab=pu_on}
C {devices/lab_pin.sym} 620 1160 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MPG3A W=5.98 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l146 lab=pu_g[3]}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l147 lab=pu_on}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MPG3B W=5.98 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l150 lab=pu_g[3]}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l151 lab=pu_code[2]}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1080 0 0 {name=MNG3B W=3.88 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1050 0 0 {name=l153 lab=pu_g[3]}
C {devices/lab_pin.sym} 920 1110 0 0 {name=l154 lab=pum3}
C {devices/lab_pin.sym} 880 1080 0 0 {name=l155 lab=pu_code[2]}
C {devices/lab_pin.sym} 920 1080 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1160 0 0 {name=MNG3A W=3.88 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1130 0 0 {name=l157 lab=pum3}
C {devices/lab_pin.sym} 920 1190 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 880 1160 0 0 {name=l159 lab=pu_on}
C {devices/lab_pin.sym} 920 1160 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MPG4A W=10.07 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l162 lab=pu_g[4]}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l163 lab=pu_on}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1000 0 0 {name=MPG4B W=10.07 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 970 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 1320 1030 0 0 {name=l166 lab=pu_g[4]}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l167 lab=pu_code[3]}
C {devices/lab_pin.sym} 1320 1000 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1080 0 0 {name=MNG4B W=5.91 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1050 0 0 {name=l169 lab=pu_g[4]}
C {devices/lab_pin.sym} 1220 1110 0 0 {name=l170 lab=pum4}
C {devices/lab_pin.sym} 1180 1080 0 0 {name=l171 lab=pu_code[3]}
C {devices/lab_pin.sym} 1220 1080 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1160 0 0 {name=MNG4A W=5.91 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l173 lab=pum4}
C {devices/lab_pin.sym} 1220 1190 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 1180 1160 0 0 {name=l175 lab=pu_on}
C {devices/lab_pin.sym} 1220 1160 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MPG5A W=17.85 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l178 lab=pu_g[5]}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l179 lab=pu_on}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MPG5B W=17.85 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l182 lab=pu_g[5]}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l183 lab=pu_code[4]}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1080 0 0 {name=MNG5B W=10.26 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1050 0 0 {name=l185 lab=pu_g[5]}
C {devices/lab_pin.sym} 1520 1110 0 0 {name=l186 lab=pum5}
C {devices/lab_pin.sym} 1480 1080 0 0 {name=l187 lab=pu_code[4]}
C {devices/lab_pin.sym} 1520 1080 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1160 0 0 {name=MNG5A W=10.26 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=l189 lab=pum5}
C {devices/lab_pin.sym} 1520 1190 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 1480 1160 0 0 {name=l191 lab=pu_on}
C {devices/lab_pin.sym} 1520 1160 0 0 {name=l192 lab=vss}
T {base: code inputs tied on, as in every trim;
each size sets its line's crossings onto the base
line's, the base 98 ps edges into six 32 um PMOS} -40 1220 0 0 0.2 0.2 {}
T {pull-down gate drivers: NOR2(pd_on_b, pd_code_b)} -40 1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPF0A W=41.33 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l194 lab=pdm0}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l195 lab=pd_on_b}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l196 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1580 0 0 {name=MPF0B W=41.33 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l197 lab=pdm0}
C {devices/lab_pin.sym} 20 1610 0 0 {name=l198 lab=pd_g[0]}
C {devices/lab_pin.sym} -20 1580 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 20 1580 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1660 0 0 {name=MNF0A W=7.03 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l201 lab=pd_g[0]}
C {devices/lab_pin.sym} 20 1690 0 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l203 lab=pd_on_b}
C {devices/lab_pin.sym} 20 1660 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 1660 0 0 {name=MNF0B W=7.03 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1630 0 0 {name=l205 lab=pd_g[0]}
C {devices/lab_pin.sym} 120 1690 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 80 1660 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 120 1660 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MPF1A W=9.02 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l210 lab=pdm1}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l211 lab=pd_on_b}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l212 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1580 0 0 {name=MPF1B W=9.02 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1550 0 0 {name=l213 lab=pdm1}
C {devices/lab_pin.sym} 320 1610 0 0 {name=l214 lab=pd_g[1]}
C {devices/lab_pin.sym} 280 1580 0 0 {name=l215 lab=pd_code_b0}
C {devices/lab_pin.sym} 320 1580 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1660 0 0 {name=MNF1A W=1.35 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l217 lab=pd_g[1]}
C {devices/lab_pin.sym} 320 1690 0 0 {name=l218 lab=vss}
C {devices/lab_pin.sym} 280 1660 0 0 {name=l219 lab=pd_on_b}
C {devices/lab_pin.sym} 320 1660 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1660 0 0 {name=MNF1B W=1.35 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l221 lab=pd_g[1]}
C {devices/lab_pin.sym} 420 1690 0 0 {name=l222 lab=vss}
C {devices/lab_pin.sym} 380 1660 0 0 {name=l223 lab=pd_code_b0}
C {devices/lab_pin.sym} 420 1660 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MPF2A W=10.4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l226 lab=pdm2}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l227 lab=pd_on_b}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l228 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1580 0 0 {name=MPF2B W=10.4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1550 0 0 {name=l229 lab=pdm2}
C {devices/lab_pin.sym} 620 1610 0 0 {name=l230 lab=pd_g[2]}
C {devices/lab_pin.sym} 580 1580 0 0 {name=l231 lab=pd_code_b1}
C {devices/lab_pin.sym} 620 1580 0 0 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1660 0 0 {name=MNF2A W=1.56 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l233 lab=pd_g[2]}
C {devices/lab_pin.sym} 620 1690 0 0 {name=l234 lab=vss}
C {devices/lab_pin.sym} 580 1660 0 0 {name=l235 lab=pd_on_b}
C {devices/lab_pin.sym} 620 1660 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1660 0 0 {name=MNF2B W=1.56 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1630 0 0 {name=l237 lab=pd_g[2]}
C {devices/lab_pin.sym} 720 1690 0 0 {name=l238 lab=vss}
C {devices/lab_pin.sym} 680 1660 0 0 {name=l239 lab=pd_code_b1}
C {devices/lab_pin.sym} 720 1660 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=MPF3A W=13.98 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l242 lab=pdm3}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l243 lab=pd_on_b}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l244 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 1580 0 0 {name=MPF3B W=13.98 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1550 0 0 {name=l245 lab=pdm3}
C {devices/lab_pin.sym} 920 1610 0 0 {name=l246 lab=pd_g[3]}
C {devices/lab_pin.sym} 880 1580 0 0 {name=l247 lab=pd_code_b2}
C {devices/lab_pin.sym} 920 1580 0 0 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1660 0 0 {name=MNF3A W=2.08 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l249 lab=pd_g[3]}
C {devices/lab_pin.sym} 920 1690 0 0 {name=l250 lab=vss}
C {devices/lab_pin.sym} 880 1660 0 0 {name=l251 lab=pd_on_b}
C {devices/lab_pin.sym} 920 1660 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1660 0 0 {name=MNF3B W=2.08 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1630 0 0 {name=l253 lab=pd_g[3]}
C {devices/lab_pin.sym} 1020 1690 0 0 {name=l254 lab=vss}
C {devices/lab_pin.sym} 980 1660 0 0 {name=l255 lab=pd_code_b2}
C {devices/lab_pin.sym} 1020 1660 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MPF4A W=20.17 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l258 lab=pdm4}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l259 lab=pd_on_b}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l260 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1580 0 0 {name=MPF4B W=20.17 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1550 0 0 {name=l261 lab=pdm4}
C {devices/lab_pin.sym} 1220 1610 0 0 {name=l262 lab=pd_g[4]}
C {devices/lab_pin.sym} 1180 1580 0 0 {name=l263 lab=pd_code_b3}
C {devices/lab_pin.sym} 1220 1580 0 0 {name=l264 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1660 0 0 {name=MNF4A W=3.08 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l265 lab=pd_g[4]}
C {devices/lab_pin.sym} 1220 1690 0 0 {name=l266 lab=vss}
C {devices/lab_pin.sym} 1180 1660 0 0 {name=l267 lab=pd_on_b}
C {devices/lab_pin.sym} 1220 1660 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1660 0 0 {name=MNF4B W=3.08 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1630 0 0 {name=l269 lab=pd_g[4]}
C {devices/lab_pin.sym} 1320 1690 0 0 {name=l270 lab=vss}
C {devices/lab_pin.sym} 1280 1660 0 0 {name=l271 lab=pd_code_b3}
C {devices/lab_pin.sym} 1320 1660 0 0 {name=l272 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=MPF5A W=35.57 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l274 lab=pdm5}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l275 lab=pd_on_b}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l276 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1580 0 0 {name=MPF5B W=35.57 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1550 0 0 {name=l277 lab=pdm5}
C {devices/lab_pin.sym} 1520 1610 0 0 {name=l278 lab=pd_g[5]}
C {devices/lab_pin.sym} 1480 1580 0 0 {name=l279 lab=pd_code_b4}
C {devices/lab_pin.sym} 1520 1580 0 0 {name=l280 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1660 0 0 {name=MNF5A W=5.17 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1630 0 0 {name=l281 lab=pd_g[5]}
C {devices/lab_pin.sym} 1520 1690 0 0 {name=l282 lab=vss}
C {devices/lab_pin.sym} 1480 1660 0 0 {name=l283 lab=pd_on_b}
C {devices/lab_pin.sym} 1520 1660 0 0 {name=l284 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1660 0 0 {name=MNF5B W=5.17 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l285 lab=pd_g[5]}
C {devices/lab_pin.sym} 1620 1690 0 0 {name=l286 lab=vss}
C {devices/lab_pin.sym} 1580 1660 0 0 {name=l287 lab=pd_code_b4}
C {devices/lab_pin.sym} 1620 1660 0 0 {name=l288 lab=vss}
T {base: code inputs tied on, as in every trim;
each size sets its line's crossings onto the base
line's, the base 98 ps edges into six 9.7 um NMOS} -40 1720 0 0 0.2 0.2 {}
