v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ser2.sch: 2:1 serializer, two latches and a clocked mux
------------------------------------------------------------} -300 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -60 0 0 {name=p1 lab=d_even}
C {devices/ipin.sym} -300 -20 0 0 {name=p2 lab=d_odd}
C {devices/ipin.sym} -300 20 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -300 60 0 0 {name=p4 lab=clk_b}
C {devices/opin.sym} -300 100 0 0 {name=p5 lab=dout}
C {devices/iopin.sym} -300 140 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=vss}
T {even latch, open while clk is low} -40 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=d_even}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=even_p}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=even_p}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=even_b}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 lab=even_b}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=clk_b}
C {devices/lab_pin.sym} 20 230 0 0 {name=l11 lab=even_n}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l13 lab=even_n}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 lab=d_even}
C {devices/lab_pin.sym} 20 330 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l16 lab=vss}
T {MP1, MP2, MN1, MN2: 2/1 um,
input settles in a half period
with room for setup} 40 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MP3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l18 lab=even_b}
C {devices/lab_pin.sym} 220 130 0 0 {name=l19 lab=even}
C {devices/lab_pin.sym} 220 100 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l21 lab=even}
C {devices/lab_pin.sym} 180 200 0 0 {name=l22 lab=even_b}
C {devices/lab_pin.sym} 220 230 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l24 lab=vss}
T {MP3, MN3: 2/1 um,
drives the mux driver and keeper} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l26 lab=even}
C {devices/lab_pin.sym} 420 30 0 0 {name=l27 lab=even_kp}
C {devices/lab_pin.sym} 420 0 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MP5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l29 lab=even_kp}
C {devices/lab_pin.sym} 380 100 0 0 {name=l30 lab=clk_b}
C {devices/lab_pin.sym} 420 130 0 0 {name=l31 lab=even_b}
C {devices/lab_pin.sym} 420 100 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l33 lab=even_b}
C {devices/lab_pin.sym} 380 200 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 420 230 0 0 {name=l35 lab=even_kn}
C {devices/lab_pin.sym} 420 200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l37 lab=even_kn}
C {devices/lab_pin.sym} 380 300 0 0 {name=l38 lab=even}
C {devices/lab_pin.sym} 420 330 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l40 lab=vss}
T {MP4, MP5, MN4, MN5: minimum,
clocked keeper holds even_b while
clk is high and never fights MP2/MN2} 440 360 0 0 0.2 0.2 {}
T {odd latch, open while clk is high} -40 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MP11 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l42 lab=d_odd}
C {devices/lab_pin.sym} 20 530 0 0 {name=l43 lab=odd_p}
C {devices/lab_pin.sym} 20 500 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP12 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l45 lab=odd_p}
C {devices/lab_pin.sym} -20 600 0 0 {name=l46 lab=clk_b}
C {devices/lab_pin.sym} 20 630 0 0 {name=l47 lab=odd_b}
C {devices/lab_pin.sym} 20 600 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MN12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l49 lab=odd_b}
C {devices/lab_pin.sym} -20 700 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 20 730 0 0 {name=l51 lab=odd_n}
C {devices/lab_pin.sym} 20 700 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l53 lab=odd_n}
C {devices/lab_pin.sym} -20 800 0 0 {name=l54 lab=d_odd}
C {devices/lab_pin.sym} 20 830 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l56 lab=vss}
T {MP11, MP12, MN11, MN12: as the even latch,
clocks swapped} 40 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MP13 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 180 600 0 0 {name=l58 lab=odd_b}
C {devices/lab_pin.sym} 220 630 0 0 {name=l59 lab=odd}
C {devices/lab_pin.sym} 220 600 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MN13 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l61 lab=odd}
C {devices/lab_pin.sym} 180 700 0 0 {name=l62 lab=odd_b}
C {devices/lab_pin.sym} 220 730 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 220 700 0 0 {name=l64 lab=vss}
T {MP13, MN13: as MP3, MN3} 240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MP14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 380 500 0 0 {name=l66 lab=odd}
C {devices/lab_pin.sym} 420 530 0 0 {name=l67 lab=odd_kp}
C {devices/lab_pin.sym} 420 500 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MP15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l69 lab=odd_kp}
C {devices/lab_pin.sym} 380 600 0 0 {name=l70 lab=clk}
C {devices/lab_pin.sym} 420 630 0 0 {name=l71 lab=odd_b}
C {devices/lab_pin.sym} 420 600 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MN15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l73 lab=odd_b}
C {devices/lab_pin.sym} 380 700 0 0 {name=l74 lab=clk_b}
C {devices/lab_pin.sym} 420 730 0 0 {name=l75 lab=odd_kn}
C {devices/lab_pin.sym} 420 700 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MN14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l77 lab=odd_kn}
C {devices/lab_pin.sym} 380 800 0 0 {name=l78 lab=odd}
C {devices/lab_pin.sym} 420 830 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l80 lab=vss}
T {MP14, MP15, MN14, MN15: keeper,
holds odd_b while clk is low} 440 860 0 0 0.2 0.2 {}
T {mux drivers} 660 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MP51 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l82 lab=even}
C {devices/lab_pin.sym} 720 30 0 0 {name=l83 lab=even_drive}
C {devices/lab_pin.sym} 720 0 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MN51 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l85 lab=even_drive}
C {devices/lab_pin.sym} 680 100 0 0 {name=l86 lab=even}
C {devices/lab_pin.sym} 720 130 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 720 100 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=MP52 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 680 500 0 0 {name=l90 lab=odd}
C {devices/lab_pin.sym} 720 530 0 0 {name=l91 lab=odd_drive}
C {devices/lab_pin.sym} 720 500 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MN52 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l93 lab=odd_drive}
C {devices/lab_pin.sym} 680 600 0 0 {name=l94 lab=odd}
C {devices/lab_pin.sym} 720 630 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 720 600 0 0 {name=l96 lab=vss}
T {MP51, MN51, MP52, MN52: 4/2 um,
drive the mux node through the
gates; their ratio and MN41's set
the duty error, so retune all three
together} 760 160 0 0 0.2 0.2 {}
T {transmission-gate mux} 860 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN61 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l97 lab=even_drive}
C {devices/lab_pin.sym} 880 0 0 0 {name=l98 lab=clk}
C {devices/lab_pin.sym} 920 30 0 0 {name=l99 lab=mux}
C {devices/lab_pin.sym} 920 0 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MP61 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l101 lab=even_drive}
C {devices/lab_pin.sym} 880 100 0 0 {name=l102 lab=clk_b}
C {devices/lab_pin.sym} 920 130 0 0 {name=l103 lab=mux}
C {devices/lab_pin.sym} 920 100 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MN62 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l105 lab=odd_drive}
C {devices/lab_pin.sym} 880 500 0 0 {name=l106 lab=clk_b}
C {devices/lab_pin.sym} 920 530 0 0 {name=l107 lab=mux}
C {devices/lab_pin.sym} 920 500 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MP62 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l109 lab=odd_drive}
C {devices/lab_pin.sym} 880 600 0 0 {name=l110 lab=clk}
C {devices/lab_pin.sym} 920 630 0 0 {name=l111 lab=mux}
C {devices/lab_pin.sym} 920 600 0 0 {name=l112 lab=vdd}
T {MN61, MP61, MN62, MP62: 2/4 um.
Transmission gates leave no stack
node to hold charge, so the clk to
dout delay is the same for every
pattern; a clocked-inverter mux
here moved it by 13 ps} 960 160 0 0 0.2 0.2 {}
T {output} 1080 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 250 0 0 {name=MP41 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 220 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l114 lab=mux}
C {devices/lab_pin.sym} 1120 280 0 0 {name=l115 lab=dout}
C {devices/lab_pin.sym} 1120 250 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 350 0 0 {name=MN41 W=2.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l117 lab=dout}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l118 lab=mux}
C {devices/lab_pin.sym} 1120 380 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l120 lab=vss}
T {MP41, MN41: 4/2.7 um, edges of
about 40 ps into the predriver;
MN41 is wider than the ratio gives
to balance the dout rise and fall} 1160 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 300 0 0 {name=Cw_mux m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l121 lab=mux}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l122 lab=vss}
T {wire estimate} 1320 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 1450 300 0 0 {name=Cw_dout m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1450 270 0 0 {name=l123 lab=dout}
C {devices/lab_pin.sym} 1450 330 0 0 {name=l124 lab=vss}
T {wire estimate} 1470 290 0 0 0.2 0.2 {}
