v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
strongarm.sch: StrongARM comparator with NAND SR latch
------------------------------------------------------------} -200 -300 0 0 0.4 0.4 {}
T {clk high evaluates, clk low resets every node to vdd} -200 -180 0 0 0.3 0.3 {}
T {set_b falls when inp > inn, so outp = 1, held by the NAND pair while clk is low} -200 -150 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 100 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 140 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -200 180 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -120 100 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -120 140 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -120 220 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -120 260 0 0 {name=p7 lab=vss}
C {devices/iopin.sym} -120 320 0 0 {name=p8 lab=set_b}
C {devices/iopin.sym} -120 360 0 0 {name=p9 lab=reset_b}
C {devices/iopin.sym} -120 400 0 0 {name=p10 lab=set}
C {devices/iopin.sym} -120 440 0 0 {name=p11 lab=reset}
C {devices/iopin.sym} -120 480 0 0 {name=p12 lab=set_buf_b}
C {devices/iopin.sym} -120 520 0 0 {name=p13 lab=reset_buf_b}
C {devices/iopin.sym} -120 560 0 0 {name=p14 lab=drain_p}
C {devices/iopin.sym} -120 600 0 0 {name=p15 lab=drain_n}
C {devices/iopin.sym} -120 640 0 0 {name=p16 lab=tail}
T {set_b to tail are ports only for the wire estimates of the level above, which the drawn cell leaves out} -200 680 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=Mtail W=9 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 390 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} 380 420 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 420 450 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 420 420 0 0 {name=l4 lab=vss}
T {W=9, four fingers under the pair row: tail current for the resolve time at slow, clk load within 10 % of the W=8 tail} 440 460 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=Minp W=12 L=0.25 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l5 lab=drain_p}
C {devices/lab_pin.sym} 180 300 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 220 330 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 300 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=Minn W=12 L=0.25 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l9 lab=drain_n}
C {devices/lab_pin.sym} 580 300 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 620 330 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 620 300 0 0 {name=l12 lab=vss}
T {W=12 L=0.25: area for offset sigma under 6 mV; 10 fF at each input in reset, 27 fF in evaluation.
nf=4: two 2-finger units a side, one ABBA row around the shared tail sources} 240 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 180 0 0 {name=Mlatch_np W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 150 0 0 {name=l13 lab=set_b}
C {devices/lab_pin.sym} 180 180 0 0 {name=l14 lab=reset_b}
C {devices/lab_pin.sym} 220 210 0 0 {name=l15 lab=drain_p}
C {devices/lab_pin.sym} 220 180 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 180 0 0 {name=Mlatch_nn W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 150 0 0 {name=l17 lab=reset_b}
C {devices/lab_pin.sym} 580 180 0 0 {name=l18 lab=set_b}
C {devices/lab_pin.sym} 620 210 0 0 {name=l19 lab=drain_n}
C {devices/lab_pin.sym} 620 180 0 0 {name=l20 lab=vss}
T {lvt W=4: regeneration gm at the 0.9 V trip point of the slow corner; nf=2 shares the drain, so the latch node carries half the diffusion} 240 200 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 60 0 0 {name=Mlatch_pp W=3 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 0 {name=l21 lab=set_b}
C {devices/lab_pin.sym} 180 60 0 0 {name=l22 lab=reset_b}
C {devices/lab_pin.sym} 220 30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 220 60 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 60 0 0 {name=Mlatch_pn W=3 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 90 0 0 {name=l25 lab=reset_b}
C {devices/lab_pin.sym} 580 60 0 0 {name=l26 lab=set_b}
C {devices/lab_pin.sym} 620 30 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 620 60 0 0 {name=l28 lab=vdd}
T {W=3: pulls the losing node back to vdd and adds to the regeneration gm; nf=2 as the NMOS pair} 240 80 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 60 60 0 0 {name=Mreset_sp W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 90 0 0 {name=l29 lab=set_b}
C {devices/lab_pin.sym} 40 60 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 80 30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 80 60 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 760 60 0 0 {name=Mreset_sn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 90 0 0 {name=l33 lab=reset_b}
C {devices/lab_pin.sym} 740 60 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 780 30 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 780 60 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 240 0 0 {name=Mreset_dp W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 270 0 0 {name=l37 lab=drain_p}
C {devices/lab_pin.sym} 40 240 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 80 210 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 80 240 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 760 240 0 0 {name=Mreset_dn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 270 0 0 {name=l41 lab=drain_n}
C {devices/lab_pin.sym} 740 240 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 780 210 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 780 240 0 0 {name=l44 lab=vdd}
T {W=2: all four nodes back to vdd within 200 ps of clk low at the slow corner, so no decision is remembered.
A weaker drain precharge was faster but left a state-dependent drain level that pulled the inputs by 3 mV at the next edge.
W=1 on the latch nodes left the last decision in them, and 1 mV inputs were missed at the slow corner.} 0 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 60 0 0 {name=Mnand_pp_set W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l45 lab=outp}
C {devices/lab_pin.sym} 980 60 0 0 {name=l46 lab=set_buf_b}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 60 0 0 {name=Mnand_pp_hold W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 90 0 0 {name=l49 lab=outp}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l50 lab=outn}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1120 60 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 180 0 0 {name=Mnand_np_hold W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l53 lab=outp}
C {devices/lab_pin.sym} 980 180 0 0 {name=l54 lab=outn}
C {devices/lab_pin.sym} 1020 210 0 0 {name=l55 lab=stack_p}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=Mnand_np_set W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l57 lab=stack_p}
C {devices/lab_pin.sym} 980 300 0 0 {name=l58 lab=set_buf_b}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l60 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1300 60 0 0 {name=Mnand_pn_reset W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 90 0 0 {name=l61 lab=outn}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l62 lab=reset_buf_b}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1320 60 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 60 0 0 {name=Mnand_pn_hold W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l65 lab=outn}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l66 lab=outp}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1420 60 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 180 0 0 {name=Mnand_nn_hold W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 150 0 0 {name=l69 lab=outn}
C {devices/lab_pin.sym} 1280 180 0 0 {name=l70 lab=outp}
C {devices/lab_pin.sym} 1320 210 0 0 {name=l71 lab=stack_n}
C {devices/lab_pin.sym} 1320 180 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 300 0 0 {name=Mnand_nn_reset W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l73 lab=stack_n}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l74 lab=reset_buf_b}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l76 lab=vss}
T {NAND gates: the PMOS on set_buf_b or reset_buf_b is W=6 in two fingers and sets the rising output edge, the feedback PMOS only holds (W=0.5).
The feedback input sits on top of the stack because it arrives last.
NAND inputs on set_b and reset_b directly gave 4 to 10 mV of hysteresis, because their load depends on the held state.} 1000 360 0 0 0.2 0.2 {}


C {sky130_fd_pr/pfet_01v8.sym} 1700 60 0 0 {name=Minv_set_p W=2.5 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 90 0 0 {name=l81 lab=set}
C {devices/lab_pin.sym} 1680 60 0 0 {name=l82 lab=set_b}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1720 60 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 180 0 0 {name=Minv_set_n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 150 0 0 {name=l85 lab=set}
C {devices/lab_pin.sym} 1680 180 0 0 {name=l86 lab=set_b}
C {devices/lab_pin.sym} 1720 210 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1720 180 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 60 0 0 {name=Mbuf_set_p W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 90 0 0 {name=l89 lab=set_buf_b}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l90 lab=set}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1820 60 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 180 0 0 {name=Mbuf_set_n W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l93 lab=set_buf_b}
C {devices/lab_pin.sym} 1780 180 0 0 {name=l94 lab=set}
C {devices/lab_pin.sym} 1820 210 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 360 0 0 {name=Minv_reset_p W=2.5 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 390 0 0 {name=l97 lab=reset}
C {devices/lab_pin.sym} 1680 360 0 0 {name=l98 lab=reset_b}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1720 360 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 480 0 0 {name=Minv_reset_n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 450 0 0 {name=l101 lab=reset}
C {devices/lab_pin.sym} 1680 480 0 0 {name=l102 lab=reset_b}
C {devices/lab_pin.sym} 1720 510 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1720 480 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 360 0 0 {name=Mbuf_reset_p W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 390 0 0 {name=l105 lab=reset_buf_b}
C {devices/lab_pin.sym} 1780 360 0 0 {name=l106 lab=reset}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1820 360 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=Mbuf_reset_n W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l109 lab=reset_buf_b}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l110 lab=reset}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l112 lab=vss}
T {Second inverter n W=3: the falling set_buf_b edge is the critical one, its PMOS (W=0.5) only restores during reset.
First inverter p W=2.5 (two fingers) n W=0.42: small, state-independent load on set_b and reset_b, so the held output adds no hysteresis.
Its threshold sits near 1 V, just under the common-mode dip of the latch nodes. A W=3.5 PMOS raised it into the dip,
and the held output bumped by 243 mV at the fast corner.} 1660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1950 180 0 0 {name=Mpull_outp W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1970 150 0 0 {name=l113 lab=outp}
C {devices/lab_pin.sym} 1930 180 0 0 {name=l114 lab=reset}
C {devices/lab_pin.sym} 1970 210 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1970 180 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2050 180 0 0 {name=Mpull_outn W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2070 150 0 0 {name=l117 lab=outn}
C {devices/lab_pin.sym} 2030 180 0 0 {name=l118 lab=set}
C {devices/lab_pin.sym} 2070 210 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2070 180 0 0 {name=l120 lab=vss}
T {lvt W=1.5: pulls the losing output low one gate after the first inverter, at the same time as the NAND pulls the other high} 1930 240 0 0 0.2 0.2 {}
