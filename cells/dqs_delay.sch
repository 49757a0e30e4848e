v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dqs_delay.sch: strobe delay line, 32 taps, 8 fine steps
------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -500 0 0 {name=p1 lab=clk_in}
C {devices/ipin.sym} -400 -460 0 0 {name=p2 lab=code[7:0]}
C {devices/opin.sym} -300 -500 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -300 -460 0 0 {name=p4 lab=clk_b}
C {devices/iopin.sym} -200 -500 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -460 0 0 {name=p6 lab=vss}
T {------------------------------------------------------------
code complements
------------------------------------------------------------} 0 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -250 0 0 {name=MPcode[7:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l_mpcode_g lab=code[7:0]}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l_mpcode_s lab=vdd}
C {devices/lab_pin.sym} 120 -220 0 0 {name=l_mpcode_d lab=code_b[7:0]}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l_mpcode_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=MNcode[7:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l_mncode_g lab=code[7:0]}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l_mncode_d lab=code_b[7:0]}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l_mncode_s lab=vss}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l_mncode_b lab=vss}
T {minimum size: static code} 160 -200 0 0 0.2 0.2 {}
T {------------------------------------------------------------
tap predecode, one-hot: upper[3:0] from code[7:6], lower[7:0] from code[5:3]
------------------------------------------------------------} 0 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 150 0 0 {name=MPup1[3:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 150 0 0 {name=l_mpup1_g lab=2*code_b[7],2*code[7]}
C {devices/lab_pin.sym} 120 120 0 0 {name=l_mpup1_s lab=vdd}
C {devices/lab_pin.sym} 120 180 0 0 {name=l_mpup1_d lab=upper_stack[3:0]}
C {devices/lab_pin.sym} 120 150 0 0 {name=l_mpup1_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 250 0 0 {name=MPup2[3:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 250 0 0 {name=l_mpup2_g lab=code_b[6],code[6],code_b[6],code[6]}
C {devices/lab_pin.sym} 120 220 0 0 {name=l_mpup2_s lab=upper_stack[3:0]}
C {devices/lab_pin.sym} 120 280 0 0 {name=l_mpup2_d lab=upper[3:0]}
C {devices/lab_pin.sym} 120 250 0 0 {name=l_mpup2_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 350 0 0 {name=MNup1[3:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 350 0 0 {name=l_mnup1_g lab=2*code_b[7],2*code[7]}
C {devices/lab_pin.sym} 120 320 0 0 {name=l_mnup1_d lab=upper[3:0]}
C {devices/lab_pin.sym} 120 380 0 0 {name=l_mnup1_s lab=vss}
C {devices/lab_pin.sym} 120 350 0 0 {name=l_mnup1_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 450 0 0 {name=MNup2[3:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 450 0 0 {name=l_mnup2_g lab=code_b[6],code[6],code_b[6],code[6]}
C {devices/lab_pin.sym} 120 420 0 0 {name=l_mnup2_d lab=upper[3:0]}
C {devices/lab_pin.sym} 120 480 0 0 {name=l_mnup2_s lab=vss}
C {devices/lab_pin.sym} 120 450 0 0 {name=l_mnup2_b lab=vss}
T {NOR2, static: minimum size} 160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=MPlo1[7:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 150 0 0 {name=l_mplo1_g lab=4*code_b[5],4*code[5]}
C {devices/lab_pin.sym} 420 120 0 0 {name=l_mplo1_s lab=vdd}
C {devices/lab_pin.sym} 420 180 0 0 {name=l_mplo1_d lab=lower_stack1[7:0]}
C {devices/lab_pin.sym} 420 150 0 0 {name=l_mplo1_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=MPlo2[7:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 250 0 0 {name=l_mplo2_g lab=2*code_b[4],2*code[4],2*code_b[4],2*code[4]}
C {devices/lab_pin.sym} 420 220 0 0 {name=l_mplo2_s lab=lower_stack1[7:0]}
C {devices/lab_pin.sym} 420 280 0 0 {name=l_mplo2_d lab=lower_stack2[7:0]}
C {devices/lab_pin.sym} 420 250 0 0 {name=l_mplo2_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 350 0 0 {name=MPlo3[7:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 350 0 0 {name=l_mplo3_g lab=code_b[3],code[3],code_b[3],code[3],code_b[3],code[3],code_b[3],code[3]}
C {devices/lab_pin.sym} 420 320 0 0 {name=l_mplo3_s lab=lower_stack2[7:0]}
C {devices/lab_pin.sym} 420 380 0 0 {name=l_mplo3_d lab=lower[7:0]}
C {devices/lab_pin.sym} 420 350 0 0 {name=l_mplo3_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=MNlo1[7:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 450 0 0 {name=l_mnlo1_g lab=4*code_b[5],4*code[5]}
C {devices/lab_pin.sym} 420 420 0 0 {name=l_mnlo1_d lab=lower[7:0]}
C {devices/lab_pin.sym} 420 480 0 0 {name=l_mnlo1_s lab=vss}
C {devices/lab_pin.sym} 420 450 0 0 {name=l_mnlo1_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 550 0 0 {name=MNlo2[7:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 550 0 0 {name=l_mnlo2_g lab=2*code_b[4],2*code[4],2*code_b[4],2*code[4]}
C {devices/lab_pin.sym} 420 520 0 0 {name=l_mnlo2_d lab=lower[7:0]}
C {devices/lab_pin.sym} 420 580 0 0 {name=l_mnlo2_s lab=vss}
C {devices/lab_pin.sym} 420 550 0 0 {name=l_mnlo2_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 650 0 0 {name=MNlo3[7:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 650 0 0 {name=l_mnlo3_g lab=code_b[3],code[3],code_b[3],code[3],code_b[3],code[3],code_b[3],code[3]}
C {devices/lab_pin.sym} 420 620 0 0 {name=l_mnlo3_d lab=lower[7:0]}
C {devices/lab_pin.sym} 420 680 0 0 {name=l_mnlo3_s lab=vss}
C {devices/lab_pin.sym} 420 650 0 0 {name=l_mnlo3_b lab=vss}
T {NOR3, static: minimum size} 460 300 0 0 0.2 0.2 {}
T {------------------------------------------------------------
tap thermometer: pass[i] = (coarse code > i), ge[i] = not pass[i]
pass[i] = not (ge[i-1] or (upper[i/8] and lower[i mod 8])), a static ripple
------------------------------------------------------------} 800 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 150 0 0 {name=MPth3[31:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 150 0 0 {name=l_mpth3_g lab=ge[30:0],vss}
C {devices/lab_pin.sym} 920 120 0 0 {name=l_mpth3_s lab=vdd}
C {devices/lab_pin.sym} 920 180 0 0 {name=l_mpth3_d lab=therm_stack_p[31:0]}
C {devices/lab_pin.sym} 920 150 0 0 {name=l_mpth3_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=MPth1[31:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 250 0 0 {name=l_mpth1_g lab=8*upper[3],8*upper[2],8*upper[1],8*upper[0]}
C {devices/lab_pin.sym} 920 220 0 0 {name=l_mpth1_s lab=therm_stack_p[31:0]}
C {devices/lab_pin.sym} 920 280 0 0 {name=l_mpth1_d lab=pass[31:0]}
C {devices/lab_pin.sym} 920 250 0 0 {name=l_mpth1_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 250 0 0 {name=MPth2[31:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l_mpth2_g lab=4*lower[7:0]}
C {devices/lab_pin.sym} 1120 220 0 0 {name=l_mpth2_s lab=therm_stack_p[31:0]}
C {devices/lab_pin.sym} 1120 280 0 0 {name=l_mpth2_d lab=pass[31:0]}
C {devices/lab_pin.sym} 1120 250 0 0 {name=l_mpth2_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 350 0 0 {name=MNth1[31:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 350 0 0 {name=l_mnth1_g lab=8*upper[3],8*upper[2],8*upper[1],8*upper[0]}
C {devices/lab_pin.sym} 920 320 0 0 {name=l_mnth1_d lab=pass[31:0]}
C {devices/lab_pin.sym} 920 380 0 0 {name=l_mnth1_s lab=therm_stack_n[31:0]}
C {devices/lab_pin.sym} 920 350 0 0 {name=l_mnth1_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=MNth2[31:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 450 0 0 {name=l_mnth2_g lab=4*lower[7:0]}
C {devices/lab_pin.sym} 920 420 0 0 {name=l_mnth2_d lab=therm_stack_n[31:0]}
C {devices/lab_pin.sym} 920 480 0 0 {name=l_mnth2_s lab=vss}
C {devices/lab_pin.sym} 920 450 0 0 {name=l_mnth2_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 350 0 0 {name=MNth3[31:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l_mnth3_g lab=ge[30:0],vss}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l_mnth3_d lab=pass[31:0]}
C {devices/lab_pin.sym} 1120 380 0 0 {name=l_mnth3_s lab=vss}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l_mnth3_b lab=vss}
T {AOI21, static: minimum size} 960 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 250 0 0 {name=MPge[31:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l_mpge_g lab=pass[31:0]}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l_mpge_s lab=vdd}
C {devices/lab_pin.sym} 1320 280 0 0 {name=l_mpge_d lab=ge[31:0]}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l_mpge_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 350 0 0 {name=MNge[31:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 350 0 0 {name=l_mnge_g lab=pass[31:0]}
C {devices/lab_pin.sym} 1320 320 0 0 {name=l_mnge_d lab=ge[31:0]}
C {devices/lab_pin.sym} 1320 380 0 0 {name=l_mnge_s lab=vss}
C {devices/lab_pin.sym} 1320 350 0 0 {name=l_mnge_b lab=vss}
T {inverter, static: minimum size} 1360 300 0 0 0.2 0.2 {}
T {------------------------------------------------------------
fine steps: 7 switched MIM units on each of two opposite-edge nodes
------------------------------------------------------------} 0 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 950 0 0 {name=MPfine1 W=5.8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 950 0 0 {name=l_mpfine1_g lab=clk_in}
C {devices/lab_pin.sym} 120 920 0 0 {name=l_mpfine1_s lab=vdd}
C {devices/lab_pin.sym} 120 980 0 0 {name=l_mpfine1_d lab=fine_a}
C {devices/lab_pin.sym} 120 950 0 0 {name=l_mpfine1_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1050 0 0 {name=MNfine1 W=2.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1050 0 0 {name=l_mnfine1_g lab=clk_in}
C {devices/lab_pin.sym} 120 1020 0 0 {name=l_mnfine1_d lab=fine_a}
C {devices/lab_pin.sym} 120 1080 0 0 {name=l_mnfine1_s lab=vss}
C {devices/lab_pin.sym} 120 1050 0 0 {name=l_mnfine1_b lab=vss}
T {seven units span 0.65 (fast) to 0.9 (slow) of a tap; the rising
x falling driver pairs are skewed 4 % to even the two edges} 160 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1200 0 0 {name=MPfine2 W=5.35 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l_mpfine2_g lab=fine_a}
C {devices/lab_pin.sym} 120 1170 0 0 {name=l_mpfine2_s lab=vdd}
C {devices/lab_pin.sym} 120 1230 0 0 {name=l_mpfine2_d lab=f[0]}
C {devices/lab_pin.sym} 120 1200 0 0 {name=l_mpfine2_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1300 0 0 {name=MNfine2 W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l_mnfine2_g lab=fine_a}
C {devices/lab_pin.sym} 120 1270 0 0 {name=l_mnfine2_d lab=f[0]}
C {devices/lab_pin.sym} 120 1330 0 0 {name=l_mnfine2_s lab=vss}
C {devices/lab_pin.sym} 120 1300 0 0 {name=l_mnfine2_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 950 0 0 {name=MNunit_a[6:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 950 0 0 {name=l_mnunit_a_g lab=4*code[2],2*code[1],code[0]}
C {devices/lab_pin.sym} 420 920 0 0 {name=l_mnunit_a_d lab=fine_a}
C {devices/lab_pin.sym} 420 980 0 0 {name=l_mnunit_a_s lab=unit_a[6:0]}
C {devices/lab_pin.sym} 420 950 0 0 {name=l_mnunit_a_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 950 0 0 {name=MPunit_a[6:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 950 0 0 {name=l_mpunit_a_g lab=4*code_b[2],2*code_b[1],code_b[0]}
C {devices/lab_pin.sym} 620 920 0 0 {name=l_mpunit_a_s lab=fine_a}
C {devices/lab_pin.sym} 620 980 0 0 {name=l_mpunit_a_d lab=unit_a[6:0]}
C {devices/lab_pin.sym} 620 950 0 0 {name=l_mpunit_a_b lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 950 0 0 {name=Cunit_a[6:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 920 0 0 {name=l_cunit_a_t lab=unit_a[6:0]}
C {devices/lab_pin.sym} 800 980 0 0 {name=l_cunit_a_b lab=vss}
T {transmission gate passes both edges alike;
W=0.84 keeps it well below the driver's resistance} 400 1010 0 0 0.2 0.2 {}
T {1 x 1 um: the smallest unit, about 3 fF} 840 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MNunit_b[6:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l_mnunit_b_g lab=4*code[2],2*code[1],code[0]}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l_mnunit_b_d lab=f[0]}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l_mnunit_b_s lab=unit_b[6:0]}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l_mnunit_b_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MPunit_b[6:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l_mpunit_b_g lab=4*code_b[2],2*code_b[1],code_b[0]}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l_mpunit_b_s lab=f[0]}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l_mpunit_b_d lab=unit_b[6:0]}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l_mpunit_b_b lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=Cunit_b[6:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l_cunit_b_t lab=unit_b[6:0]}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l_cunit_b_b lab=vss}
T {------------------------------------------------------------
coarse line: forward, turn and return NAND in every tap
the selected tap turns the edge back, taps past it stay static
------------------------------------------------------------} 0 1500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1650 0 0 {name=MPfwd1[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1650 0 0 {name=l_mpfwd1_g lab=f[31:0]}
C {devices/lab_pin.sym} 120 1620 0 0 {name=l_mpfwd1_s lab=vdd}
C {devices/lab_pin.sym} 120 1680 0 0 {name=l_mpfwd1_d lab=f[32:1]}
C {devices/lab_pin.sym} 120 1650 0 0 {name=l_mpfwd1_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1650 0 0 {name=MPfwd2[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1650 0 0 {name=l_mpfwd2_g lab=pass[31:0]}
C {devices/lab_pin.sym} 320 1620 0 0 {name=l_mpfwd2_s lab=vdd}
C {devices/lab_pin.sym} 320 1680 0 0 {name=l_mpfwd2_d lab=f[32:1]}
C {devices/lab_pin.sym} 320 1650 0 0 {name=l_mpfwd2_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1750 0 0 {name=MNfwd1[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1750 0 0 {name=l_mnfwd1_g lab=f[31:0]}
C {devices/lab_pin.sym} 120 1720 0 0 {name=l_mnfwd1_d lab=f[32:1]}
C {devices/lab_pin.sym} 120 1780 0 0 {name=l_mnfwd1_s lab=fwd_stack[31:0]}
C {devices/lab_pin.sym} 120 1750 0 0 {name=l_mnfwd1_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 1850 0 0 {name=MNfwd2[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1850 0 0 {name=l_mnfwd2_g lab=pass[31:0]}
C {devices/lab_pin.sym} 120 1820 0 0 {name=l_mnfwd2_d lab=fwd_stack[31:0]}
C {devices/lab_pin.sym} 120 1880 0 0 {name=l_mnfwd2_s lab=vss}
C {devices/lab_pin.sym} 120 1850 0 0 {name=l_mnfwd2_b lab=vss}
T {forward NAND; W=1: a tap is two NAND delays,
85 to 140 ps over the corners} 160 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1650 0 0 {name=MPturn1[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1650 0 0 {name=l_mpturn1_g lab=f[31:0]}
C {devices/lab_pin.sym} 520 1620 0 0 {name=l_mpturn1_s lab=vdd}
C {devices/lab_pin.sym} 520 1680 0 0 {name=l_mpturn1_d lab=turn[31:0]}
C {devices/lab_pin.sym} 520 1650 0 0 {name=l_mpturn1_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 1650 0 0 {name=MPturn2[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1650 0 0 {name=l_mpturn2_g lab=ge[31:0]}
C {devices/lab_pin.sym} 720 1620 0 0 {name=l_mpturn2_s lab=vdd}
C {devices/lab_pin.sym} 720 1680 0 0 {name=l_mpturn2_d lab=turn[31:0]}
C {devices/lab_pin.sym} 720 1650 0 0 {name=l_mpturn2_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 1750 0 0 {name=MNturn1[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1750 0 0 {name=l_mnturn1_g lab=f[31:0]}
C {devices/lab_pin.sym} 520 1720 0 0 {name=l_mnturn1_d lab=turn[31:0]}
C {devices/lab_pin.sym} 520 1780 0 0 {name=l_mnturn1_s lab=turn_stack[31:0]}
C {devices/lab_pin.sym} 520 1750 0 0 {name=l_mnturn1_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1850 0 0 {name=MNturn2[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1850 0 0 {name=l_mnturn2_g lab=ge[31:0]}
C {devices/lab_pin.sym} 520 1820 0 0 {name=l_mnturn2_d lab=turn_stack[31:0]}
C {devices/lab_pin.sym} 520 1880 0 0 {name=l_mnturn2_s lab=vss}
C {devices/lab_pin.sym} 520 1850 0 0 {name=l_mnturn2_b lab=vss}
T {turn NAND, same size so every tap turns alike} 560 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1650 0 0 {name=MPret1[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1650 0 0 {name=l_mpret1_g lab=turn[31:0]}
C {devices/lab_pin.sym} 920 1620 0 0 {name=l_mpret1_s lab=vdd}
C {devices/lab_pin.sym} 920 1680 0 0 {name=l_mpret1_d lab=r[31:0]}
C {devices/lab_pin.sym} 920 1650 0 0 {name=l_mpret1_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1650 0 0 {name=MPret2[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1650 0 0 {name=l_mpret2_g lab=vdd,r[31:1]}
C {devices/lab_pin.sym} 1120 1620 0 0 {name=l_mpret2_s lab=vdd}
C {devices/lab_pin.sym} 1120 1680 0 0 {name=l_mpret2_d lab=r[31:0]}
C {devices/lab_pin.sym} 1120 1650 0 0 {name=l_mpret2_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1750 0 0 {name=MNret1[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1750 0 0 {name=l_mnret1_g lab=turn[31:0]}
C {devices/lab_pin.sym} 920 1720 0 0 {name=l_mnret1_d lab=r[31:0]}
C {devices/lab_pin.sym} 920 1780 0 0 {name=l_mnret1_s lab=ret_stack[31:0]}
C {devices/lab_pin.sym} 920 1750 0 0 {name=l_mnret1_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1850 0 0 {name=MNret2[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1850 0 0 {name=l_mnret2_g lab=vdd,r[31:1]}
C {devices/lab_pin.sym} 920 1820 0 0 {name=l_mnret2_d lab=ret_stack[31:0]}
C {devices/lab_pin.sym} 920 1880 0 0 {name=l_mnret2_s lab=vss}
C {devices/lab_pin.sym} 920 1850 0 0 {name=l_mnret2_b lab=vss}
T {return NAND: turn on the top input,
so the turn and pass paths see the same pin} 960 1800 0 0 0.2 0.2 {}
T {------------------------------------------------------------
clk and clk_b: matched two- and three-inverter paths, cross-coupled
------------------------------------------------------------} 0 2000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2150 0 0 {name=MPsplit_t1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 2150 0 0 {name=l_mpsplit_t1_g lab=r[0]}
C {devices/lab_pin.sym} 120 2120 0 0 {name=l_mpsplit_t1_s lab=vdd}
C {devices/lab_pin.sym} 120 2180 0 0 {name=l_mpsplit_t1_d lab=true_a}
C {devices/lab_pin.sym} 120 2150 0 0 {name=l_mpsplit_t1_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 2250 0 0 {name=MNsplit_t1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 2250 0 0 {name=l_mnsplit_t1_g lab=r[0]}
C {devices/lab_pin.sym} 120 2220 0 0 {name=l_mnsplit_t1_d lab=true_a}
C {devices/lab_pin.sym} 120 2280 0 0 {name=l_mnsplit_t1_s lab=vss}
C {devices/lab_pin.sym} 120 2250 0 0 {name=l_mnsplit_t1_b lab=vss}
T {W=2/1: drives the gate and a keeper} 160 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2250 0 0 {name=MNsplit_pass W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2250 0 0 {name=l_mnsplit_pass_g lab=vdd}
C {devices/lab_pin.sym} 320 2220 0 0 {name=l_mnsplit_pass_d lab=true_a}
C {devices/lab_pin.sym} 320 2280 0 0 {name=l_mnsplit_pass_s lab=true_b}
C {devices/lab_pin.sym} 320 2250 0 0 {name=l_mnsplit_pass_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 2150 0 0 {name=MPsplit_pass W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2150 0 0 {name=l_mpsplit_pass_g lab=vss}
C {devices/lab_pin.sym} 320 2120 0 0 {name=l_mpsplit_pass_s lab=true_a}
C {devices/lab_pin.sym} 320 2180 0 0 {name=l_mpsplit_pass_d lab=true_b}
C {devices/lab_pin.sym} 320 2150 0 0 {name=l_mpsplit_pass_b lab=vdd}
T {always-on gate stands in for the third inverter;
the complement path is drawn weaker to match it} 360 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2450 0 0 {name=MPsplit_c1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 2450 0 0 {name=l_mpsplit_c1_g lab=r[0]}
C {devices/lab_pin.sym} 120 2420 0 0 {name=l_mpsplit_c1_s lab=vdd}
C {devices/lab_pin.sym} 120 2480 0 0 {name=l_mpsplit_c1_d lab=comp_a}
C {devices/lab_pin.sym} 120 2450 0 0 {name=l_mpsplit_c1_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 2550 0 0 {name=MNsplit_c1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 2550 0 0 {name=l_mnsplit_c1_g lab=r[0]}
C {devices/lab_pin.sym} 120 2520 0 0 {name=l_mnsplit_c1_d lab=comp_a}
C {devices/lab_pin.sym} 120 2580 0 0 {name=l_mnsplit_c1_s lab=vss}
C {devices/lab_pin.sym} 120 2550 0 0 {name=l_mnsplit_c1_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 2450 0 0 {name=MPsplit_c2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2450 0 0 {name=l_mpsplit_c2_g lab=comp_a}
C {devices/lab_pin.sym} 320 2420 0 0 {name=l_mpsplit_c2_s lab=vdd}
C {devices/lab_pin.sym} 320 2480 0 0 {name=l_mpsplit_c2_d lab=comp_b}
C {devices/lab_pin.sym} 320 2450 0 0 {name=l_mpsplit_c2_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2550 0 0 {name=MNsplit_c2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2550 0 0 {name=l_mnsplit_c2_g lab=comp_a}
C {devices/lab_pin.sym} 320 2520 0 0 {name=l_mnsplit_c2_d lab=comp_b}
C {devices/lab_pin.sym} 320 2580 0 0 {name=l_mnsplit_c2_s lab=vss}
C {devices/lab_pin.sym} 320 2550 0 0 {name=l_mnsplit_c2_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 2150 0 0 {name=MPkeep_t W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2150 0 0 {name=l_mpkeep_t_g lab=comp_b}
C {devices/lab_pin.sym} 620 2120 0 0 {name=l_mpkeep_t_s lab=vdd}
C {devices/lab_pin.sym} 620 2180 0 0 {name=l_mpkeep_t_d lab=true_b}
C {devices/lab_pin.sym} 620 2150 0 0 {name=l_mpkeep_t_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2250 0 0 {name=MNkeep_t W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2250 0 0 {name=l_mnkeep_t_g lab=comp_b}
C {devices/lab_pin.sym} 620 2220 0 0 {name=l_mnkeep_t_d lab=true_b}
C {devices/lab_pin.sym} 620 2280 0 0 {name=l_mnkeep_t_s lab=vss}
C {devices/lab_pin.sym} 620 2250 0 0 {name=l_mnkeep_t_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 2450 0 0 {name=MPkeep_c W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2450 0 0 {name=l_mpkeep_c_g lab=true_b}
C {devices/lab_pin.sym} 620 2420 0 0 {name=l_mpkeep_c_s lab=vdd}
C {devices/lab_pin.sym} 620 2480 0 0 {name=l_mpkeep_c_d lab=comp_b}
C {devices/lab_pin.sym} 620 2450 0 0 {name=l_mpkeep_c_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2550 0 0 {name=MNkeep_c W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2550 0 0 {name=l_mnkeep_c_g lab=true_b}
C {devices/lab_pin.sym} 620 2520 0 0 {name=l_mnkeep_c_d lab=comp_b}
C {devices/lab_pin.sym} 620 2580 0 0 {name=l_mnkeep_c_s lab=vss}
C {devices/lab_pin.sym} 620 2550 0 0 {name=l_mnkeep_c_b lab=vss}
T {weak cross-coupled pair pulls the
two paths' edges together} 660 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2150 0 0 {name=MPout_t W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 2150 0 0 {name=l_mpout_t_g lab=true_b}
C {devices/lab_pin.sym} 920 2120 0 0 {name=l_mpout_t_s lab=vdd}
C {devices/lab_pin.sym} 920 2180 0 0 {name=l_mpout_t_d lab=clk}
C {devices/lab_pin.sym} 920 2150 0 0 {name=l_mpout_t_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2250 0 0 {name=MNout_t W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 2250 0 0 {name=l_mnout_t_g lab=true_b}
C {devices/lab_pin.sym} 920 2220 0 0 {name=l_mnout_t_d lab=clk}
C {devices/lab_pin.sym} 920 2280 0 0 {name=l_mnout_t_s lab=vss}
C {devices/lab_pin.sym} 920 2250 0 0 {name=l_mnout_t_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 2450 0 0 {name=MPout_c W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 2450 0 0 {name=l_mpout_c_g lab=comp_b}
C {devices/lab_pin.sym} 920 2420 0 0 {name=l_mpout_c_s lab=vdd}
C {devices/lab_pin.sym} 920 2480 0 0 {name=l_mpout_c_d lab=clk_b}
C {devices/lab_pin.sym} 920 2450 0 0 {name=l_mpout_c_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2550 0 0 {name=MNout_c W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 2550 0 0 {name=l_mnout_c_g lab=comp_b}
C {devices/lab_pin.sym} 920 2520 0 0 {name=l_mnout_c_d lab=clk_b}
C {devices/lab_pin.sym} 920 2580 0 0 {name=l_mnout_c_s lab=vss}
C {devices/lab_pin.sym} 920 2550 0 0 {name=l_mnout_c_b lab=vss}
T {W=2/4: 30 ps edge into a slicer clock, about 20 fF} 960 2350 0 0 0.2 0.2 {}
