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
fine steps: eight identical segments interpolate across a replica tap
------------------------------------------------------------} 0 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 950 0 0 {name=MPrep_fwd1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 950 0 0 {name=l_mprep_fwd1_g lab=clk_in}
C {devices/lab_pin.sym} 320 920 0 0 {name=l_mprep_fwd1_s lab=vdd}
C {devices/lab_pin.sym} 320 980 0 0 {name=l_mprep_fwd1_d lab=rep_mid}
C {devices/lab_pin.sym} 320 950 0 0 {name=l_mprep_fwd1_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 950 0 0 {name=MPrep_fwd2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 950 0 0 {name=l_mprep_fwd2_g lab=vdd}
C {devices/lab_pin.sym} 520 920 0 0 {name=l_mprep_fwd2_s lab=vdd}
C {devices/lab_pin.sym} 520 980 0 0 {name=l_mprep_fwd2_d lab=rep_mid}
C {devices/lab_pin.sym} 520 950 0 0 {name=l_mprep_fwd2_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1050 0 0 {name=MNrep_fwd1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l_mnrep_fwd1_g lab=clk_in}
C {devices/lab_pin.sym} 320 1020 0 0 {name=l_mnrep_fwd1_d lab=rep_mid}
C {devices/lab_pin.sym} 320 1080 0 0 {name=l_mnrep_fwd1_s lab=rep_fwd_stack}
C {devices/lab_pin.sym} 320 1050 0 0 {name=l_mnrep_fwd1_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1150 0 0 {name=MNrep_fwd2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1150 0 0 {name=l_mnrep_fwd2_g lab=vdd}
C {devices/lab_pin.sym} 320 1120 0 0 {name=l_mnrep_fwd2_d lab=rep_fwd_stack}
C {devices/lab_pin.sym} 320 1180 0 0 {name=l_mnrep_fwd2_s lab=vss}
C {devices/lab_pin.sym} 320 1150 0 0 {name=l_mnrep_fwd2_b lab=vss}
T {replica tap: a forward NAND and a return NAND, the
devices of one tap of the coarse line} 360 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1250 0 0 {name=MNrep_load W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l_mnrep_load_g lab=rep_mid}
C {devices/lab_pin.sym} 320 1220 0 0 {name=l_mnrep_load_d lab=vss}
C {devices/lab_pin.sym} 320 1280 0 0 {name=l_mnrep_load_s lab=vss}
C {devices/lab_pin.sym} 320 1250 0 0 {name=l_mnrep_load_b lab=vss}
T {minimum gate on the forward node: it brings the step
across a tap close to a fine step on both edges} 360 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 950 0 0 {name=MPrep_ret1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 950 0 0 {name=l_mprep_ret1_g lab=vdd}
C {devices/lab_pin.sym} 1120 920 0 0 {name=l_mprep_ret1_s lab=vdd}
C {devices/lab_pin.sym} 1120 980 0 0 {name=l_mprep_ret1_d lab=late}
C {devices/lab_pin.sym} 1120 950 0 0 {name=l_mprep_ret1_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 950 0 0 {name=MPrep_ret2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 950 0 0 {name=l_mprep_ret2_g lab=rep_mid}
C {devices/lab_pin.sym} 1320 920 0 0 {name=l_mprep_ret2_s lab=vdd}
C {devices/lab_pin.sym} 1320 980 0 0 {name=l_mprep_ret2_d lab=late}
C {devices/lab_pin.sym} 1320 950 0 0 {name=l_mprep_ret2_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1050 0 0 {name=MNrep_ret1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1050 0 0 {name=l_mnrep_ret1_g lab=vdd}
C {devices/lab_pin.sym} 1120 1020 0 0 {name=l_mnrep_ret1_d lab=late}
C {devices/lab_pin.sym} 1120 1080 0 0 {name=l_mnrep_ret1_s lab=rep_ret_stack}
C {devices/lab_pin.sym} 1120 1050 0 0 {name=l_mnrep_ret1_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1150 0 0 {name=MNrep_ret2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1150 0 0 {name=l_mnrep_ret2_g lab=rep_mid}
C {devices/lab_pin.sym} 1120 1120 0 0 {name=l_mnrep_ret2_d lab=rep_ret_stack}
C {devices/lab_pin.sym} 1120 1180 0 0 {name=l_mnrep_ret2_s lab=vss}
C {devices/lab_pin.sym} 1120 1150 0 0 {name=l_mnrep_ret2_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1300 0 0 {name=MPbuf1_early W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l_mpbuf1_early_g lab=clk_in}
C {devices/lab_pin.sym} 120 1270 0 0 {name=l_mpbuf1_early_s lab=vdd}
C {devices/lab_pin.sym} 120 1330 0 0 {name=l_mpbuf1_early_d lab=early_b}
C {devices/lab_pin.sym} 120 1300 0 0 {name=l_mpbuf1_early_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1400 0 0 {name=MNbuf1_early W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l_mnbuf1_early_g lab=clk_in}
C {devices/lab_pin.sym} 120 1370 0 0 {name=l_mnbuf1_early_d lab=early_b}
C {devices/lab_pin.sym} 120 1430 0 0 {name=l_mnbuf1_early_s lab=vss}
C {devices/lab_pin.sym} 120 1400 0 0 {name=l_mnbuf1_early_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MPbuf1_late W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l_mpbuf1_late_g lab=late}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l_mpbuf1_late_s lab=vdd}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l_mpbuf1_late_d lab=late_b}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l_mpbuf1_late_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=MNbuf1_late W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l_mnbuf1_late_g lab=late}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l_mnbuf1_late_d lab=late_b}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l_mnbuf1_late_s lab=vss}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l_mnbuf1_late_b lab=vss}
T {W=1/1: the input of a return NAND,
so the late node is loaded like a return node} 160 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=MPbuf2_early W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l_mpbuf2_early_g lab=early_b}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l_mpbuf2_early_s lab=vdd}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l_mpbuf2_early_d lab=early_d}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l_mpbuf2_early_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=MNbuf2_early W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l_mnbuf2_early_g lab=early_b}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l_mnbuf2_early_d lab=early_d}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l_mnbuf2_early_s lab=vss}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l_mnbuf2_early_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1300 0 0 {name=MPbuf2_late W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l_mpbuf2_late_g lab=late_b}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l_mpbuf2_late_s lab=vdd}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l_mpbuf2_late_d lab=late_d}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l_mpbuf2_late_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MNbuf2_late W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l_mnbuf2_late_g lab=late_b}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l_mnbuf2_late_d lab=late_d}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l_mnbuf2_late_s lab=vss}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l_mnbuf2_late_b lab=vss}
T {W=3/2: the segment gates load early_d and late_d
differently with the code, so they are driven hard} 660 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1600 0 0 {name=MPseg_e[7:0] W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1600 0 0 {name=l_mpseg_e_g lab=early_d}
C {devices/lab_pin.sym} 120 1570 0 0 {name=l_mpseg_e_s lab=vdd}
C {devices/lab_pin.sym} 120 1630 0 0 {name=l_mpseg_e_d lab=seg_pe[7:0]}
C {devices/lab_pin.sym} 120 1600 0 0 {name=l_mpseg_e_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 1700 0 0 {name=MPseg_e_en[7:0] W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1700 0 0 {name=l_mpseg_e_en_g lab=vss,4*code[2],2*code[1],code[0]}
C {devices/lab_pin.sym} 120 1670 0 0 {name=l_mpseg_e_en_s lab=seg_pe[7:0]}
C {devices/lab_pin.sym} 120 1730 0 0 {name=l_mpseg_e_en_d lab=mix}
C {devices/lab_pin.sym} 120 1700 0 0 {name=l_mpseg_e_en_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1800 0 0 {name=MNseg_e_en[7:0] W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1800 0 0 {name=l_mnseg_e_en_g lab=vdd,4*code_b[2],2*code_b[1],code_b[0]}
C {devices/lab_pin.sym} 120 1770 0 0 {name=l_mnseg_e_en_d lab=mix}
C {devices/lab_pin.sym} 120 1830 0 0 {name=l_mnseg_e_en_s lab=seg_ne[7:0]}
C {devices/lab_pin.sym} 120 1800 0 0 {name=l_mnseg_e_en_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 1900 0 0 {name=MNseg_e[7:0] W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1900 0 0 {name=l_mnseg_e_g lab=early_d}
C {devices/lab_pin.sym} 120 1870 0 0 {name=l_mnseg_e_d lab=seg_ne[7:0]}
C {devices/lab_pin.sym} 120 1930 0 0 {name=l_mnseg_e_s lab=vss}
C {devices/lab_pin.sym} 120 1900 0 0 {name=l_mnseg_e_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=MPseg_l[7:0] W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l_mpseg_l_g lab=late_d}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l_mpseg_l_s lab=vdd}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l_mpseg_l_d lab=seg_pl[7:0]}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l_mpseg_l_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1700 0 0 {name=MPseg_l_en[7:0] W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1700 0 0 {name=l_mpseg_l_en_g lab=vdd,4*code_b[2],2*code_b[1],code_b[0]}
C {devices/lab_pin.sym} 420 1670 0 0 {name=l_mpseg_l_en_s lab=seg_pl[7:0]}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l_mpseg_l_en_d lab=mix}
C {devices/lab_pin.sym} 420 1700 0 0 {name=l_mpseg_l_en_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MNseg_l_en[7:0] W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l_mnseg_l_en_g lab=vss,4*code[2],2*code[1],code[0]}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l_mnseg_l_en_d lab=mix}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l_mnseg_l_en_s lab=seg_nl[7:0]}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l_mnseg_l_en_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1900 0 0 {name=MNseg_l[7:0] W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1900 0 0 {name=l_mnseg_l_g lab=late_d}
C {devices/lab_pin.sym} 420 1870 0 0 {name=l_mnseg_l_d lab=seg_nl[7:0]}
C {devices/lab_pin.sym} 420 1930 0 0 {name=l_mnseg_l_s lab=vss}
C {devices/lab_pin.sym} 420 1900 0 0 {name=l_mnseg_l_b lab=vss}
T {code[2:0] sets how many of the eight segments take the
late edge (weights 4, 2, 1; segment 7 stays early).
Identical tristate inverters, enable device at the output, so
a disabled branch shares no charge with mix and the delay
depends only on that count and rises with it.} 460 1950 0 0 0.2 0.2 {}
T {W=1.2/0.5: mix rises and falls alike} 160 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1700 0 0 {name=Cmix model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1670 0 0 {name=l_cmix_t lab=mix}
C {devices/lab_pin.sym} 700 1730 0 0 {name=l_cmix_b lab=vss}
T {slows mix to about a tap, so the
steps stay even across the span} 740 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=MPfine_out W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l_mpfine_out_g lab=mix}
C {devices/lab_pin.sym} 1020 1570 0 0 {name=l_mpfine_out_s lab=vdd}
C {devices/lab_pin.sym} 1020 1630 0 0 {name=l_mpfine_out_d lab=f[0]}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l_mpfine_out_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1700 0 0 {name=MNfine_out W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1700 0 0 {name=l_mnfine_out_g lab=mix}
C {devices/lab_pin.sym} 1020 1670 0 0 {name=l_mnfine_out_d lab=f[0]}
C {devices/lab_pin.sym} 1020 1730 0 0 {name=l_mnfine_out_s lab=vss}
C {devices/lab_pin.sym} 1020 1700 0 0 {name=l_mnfine_out_b lab=vss}
T {W=2/1: restores a sharp edge into tap 0} 1060 1750 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1600 0 0 {name=Cw_clk_in m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1300 1570 0 0 {name=l_cw_clk_in_p lab=clk_in}
C {devices/lab_pin.sym} 1300 1630 0 0 {name=l_cw_clk_in_m lab=vss}
C {devices/capa.sym} 1400 1600 0 0 {name=Cw_late m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1400 1570 0 0 {name=l_cw_late_p lab=late}
C {devices/lab_pin.sym} 1400 1630 0 0 {name=l_cw_late_m lab=vss}
C {devices/capa.sym} 1500 1600 0 0 {name=Cw_mix m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1500 1570 0 0 {name=l_cw_mix_p lab=mix}
C {devices/lab_pin.sym} 1500 1630 0 0 {name=l_cw_mix_m lab=vss}
T {------------------------------------------------------------
coarse line: forward, turn and return NAND in every tap
the selected tap turns the edge back, taps past it stay static
------------------------------------------------------------} 0 2200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2350 0 0 {name=MPfwd1[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 2350 0 0 {name=l_mpfwd1_g lab=f[31:0]}
C {devices/lab_pin.sym} 120 2320 0 0 {name=l_mpfwd1_s lab=vdd}
C {devices/lab_pin.sym} 120 2380 0 0 {name=l_mpfwd1_d lab=f[32:1]}
C {devices/lab_pin.sym} 120 2350 0 0 {name=l_mpfwd1_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 2350 0 0 {name=MPfwd2[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2350 0 0 {name=l_mpfwd2_g lab=pass[31:0]}
C {devices/lab_pin.sym} 320 2320 0 0 {name=l_mpfwd2_s lab=vdd}
C {devices/lab_pin.sym} 320 2380 0 0 {name=l_mpfwd2_d lab=f[32:1]}
C {devices/lab_pin.sym} 320 2350 0 0 {name=l_mpfwd2_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 2450 0 0 {name=MNfwd1[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 2450 0 0 {name=l_mnfwd1_g lab=f[31:0]}
C {devices/lab_pin.sym} 120 2420 0 0 {name=l_mnfwd1_d lab=f[32:1]}
C {devices/lab_pin.sym} 120 2480 0 0 {name=l_mnfwd1_s lab=fwd_stack[31:0]}
C {devices/lab_pin.sym} 120 2450 0 0 {name=l_mnfwd1_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 2550 0 0 {name=MNfwd2[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 2550 0 0 {name=l_mnfwd2_g lab=pass[31:0]}
C {devices/lab_pin.sym} 120 2520 0 0 {name=l_mnfwd2_d lab=fwd_stack[31:0]}
C {devices/lab_pin.sym} 120 2580 0 0 {name=l_mnfwd2_s lab=vss}
C {devices/lab_pin.sym} 120 2550 0 0 {name=l_mnfwd2_b lab=vss}
T {forward NAND; W=1: a tap is two NAND delays,
85 to 140 ps over the corners} 160 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2350 0 0 {name=MPturn1[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 2350 0 0 {name=l_mpturn1_g lab=f[31:0]}
C {devices/lab_pin.sym} 520 2320 0 0 {name=l_mpturn1_s lab=vdd}
C {devices/lab_pin.sym} 520 2380 0 0 {name=l_mpturn1_d lab=turn[31:0]}
C {devices/lab_pin.sym} 520 2350 0 0 {name=l_mpturn1_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 2350 0 0 {name=MPturn2[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 2350 0 0 {name=l_mpturn2_g lab=ge[31:0]}
C {devices/lab_pin.sym} 720 2320 0 0 {name=l_mpturn2_s lab=vdd}
C {devices/lab_pin.sym} 720 2380 0 0 {name=l_mpturn2_d lab=turn[31:0]}
C {devices/lab_pin.sym} 720 2350 0 0 {name=l_mpturn2_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 2450 0 0 {name=MNturn1[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 2450 0 0 {name=l_mnturn1_g lab=f[31:0]}
C {devices/lab_pin.sym} 520 2420 0 0 {name=l_mnturn1_d lab=turn[31:0]}
C {devices/lab_pin.sym} 520 2480 0 0 {name=l_mnturn1_s lab=turn_stack[31:0]}
C {devices/lab_pin.sym} 520 2450 0 0 {name=l_mnturn1_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 2550 0 0 {name=MNturn2[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 2550 0 0 {name=l_mnturn2_g lab=ge[31:0]}
C {devices/lab_pin.sym} 520 2520 0 0 {name=l_mnturn2_d lab=turn_stack[31:0]}
C {devices/lab_pin.sym} 520 2580 0 0 {name=l_mnturn2_s lab=vss}
C {devices/lab_pin.sym} 520 2550 0 0 {name=l_mnturn2_b lab=vss}
T {turn NAND, same size so every tap turns alike} 560 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2350 0 0 {name=MPret1[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 2350 0 0 {name=l_mpret1_g lab=turn[31:0]}
C {devices/lab_pin.sym} 920 2320 0 0 {name=l_mpret1_s lab=vdd}
C {devices/lab_pin.sym} 920 2380 0 0 {name=l_mpret1_d lab=r[31:0]}
C {devices/lab_pin.sym} 920 2350 0 0 {name=l_mpret1_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2350 0 0 {name=MPret2[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 2350 0 0 {name=l_mpret2_g lab=vdd,r[31:1]}
C {devices/lab_pin.sym} 1120 2320 0 0 {name=l_mpret2_s lab=vdd}
C {devices/lab_pin.sym} 1120 2380 0 0 {name=l_mpret2_d lab=r[31:0]}
C {devices/lab_pin.sym} 1120 2350 0 0 {name=l_mpret2_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2450 0 0 {name=MNret1[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 2450 0 0 {name=l_mnret1_g lab=turn[31:0]}
C {devices/lab_pin.sym} 920 2420 0 0 {name=l_mnret1_d lab=r[31:0]}
C {devices/lab_pin.sym} 920 2480 0 0 {name=l_mnret1_s lab=ret_stack[31:0]}
C {devices/lab_pin.sym} 920 2450 0 0 {name=l_mnret1_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2550 0 0 {name=MNret2[31:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 2550 0 0 {name=l_mnret2_g lab=vdd,r[31:1]}
C {devices/lab_pin.sym} 920 2520 0 0 {name=l_mnret2_d lab=ret_stack[31:0]}
C {devices/lab_pin.sym} 920 2580 0 0 {name=l_mnret2_s lab=vss}
C {devices/lab_pin.sym} 920 2550 0 0 {name=l_mnret2_b lab=vss}
T {return NAND: turn on the top input,
so the turn and pass paths see the same pin} 960 2500 0 0 0.2 0.2 {}
T {------------------------------------------------------------
clk and clk_b: matched two- and three-inverter paths, cross-coupled
------------------------------------------------------------} 0 2700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2850 0 0 {name=MPsplit_t1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 2850 0 0 {name=l_mpsplit_t1_g lab=r[0]}
C {devices/lab_pin.sym} 120 2820 0 0 {name=l_mpsplit_t1_s lab=vdd}
C {devices/lab_pin.sym} 120 2880 0 0 {name=l_mpsplit_t1_d lab=true_a}
C {devices/lab_pin.sym} 120 2850 0 0 {name=l_mpsplit_t1_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 2950 0 0 {name=MNsplit_t1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 2950 0 0 {name=l_mnsplit_t1_g lab=r[0]}
C {devices/lab_pin.sym} 120 2920 0 0 {name=l_mnsplit_t1_d lab=true_a}
C {devices/lab_pin.sym} 120 2980 0 0 {name=l_mnsplit_t1_s lab=vss}
C {devices/lab_pin.sym} 120 2950 0 0 {name=l_mnsplit_t1_b lab=vss}
T {W=2/1: drives the gate and a keeper} 160 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2950 0 0 {name=MNsplit_pass W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2950 0 0 {name=l_mnsplit_pass_g lab=vdd}
C {devices/lab_pin.sym} 320 2920 0 0 {name=l_mnsplit_pass_d lab=true_a}
C {devices/lab_pin.sym} 320 2980 0 0 {name=l_mnsplit_pass_s lab=true_b}
C {devices/lab_pin.sym} 320 2950 0 0 {name=l_mnsplit_pass_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 2850 0 0 {name=MPsplit_pass W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2850 0 0 {name=l_mpsplit_pass_g lab=vss}
C {devices/lab_pin.sym} 320 2820 0 0 {name=l_mpsplit_pass_s lab=true_a}
C {devices/lab_pin.sym} 320 2880 0 0 {name=l_mpsplit_pass_d lab=true_b}
C {devices/lab_pin.sym} 320 2850 0 0 {name=l_mpsplit_pass_b lab=vdd}
T {always-on gate stands in for the third inverter;
the complement path is drawn weaker to match it} 360 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3150 0 0 {name=MPsplit_c1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 3150 0 0 {name=l_mpsplit_c1_g lab=r[0]}
C {devices/lab_pin.sym} 120 3120 0 0 {name=l_mpsplit_c1_s lab=vdd}
C {devices/lab_pin.sym} 120 3180 0 0 {name=l_mpsplit_c1_d lab=comp_a}
C {devices/lab_pin.sym} 120 3150 0 0 {name=l_mpsplit_c1_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 3250 0 0 {name=MNsplit_c1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 3250 0 0 {name=l_mnsplit_c1_g lab=r[0]}
C {devices/lab_pin.sym} 120 3220 0 0 {name=l_mnsplit_c1_d lab=comp_a}
C {devices/lab_pin.sym} 120 3280 0 0 {name=l_mnsplit_c1_s lab=vss}
C {devices/lab_pin.sym} 120 3250 0 0 {name=l_mnsplit_c1_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 3150 0 0 {name=MPsplit_c2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3150 0 0 {name=l_mpsplit_c2_g lab=comp_a}
C {devices/lab_pin.sym} 320 3120 0 0 {name=l_mpsplit_c2_s lab=vdd}
C {devices/lab_pin.sym} 320 3180 0 0 {name=l_mpsplit_c2_d lab=comp_b}
C {devices/lab_pin.sym} 320 3150 0 0 {name=l_mpsplit_c2_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 3250 0 0 {name=MNsplit_c2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3250 0 0 {name=l_mnsplit_c2_g lab=comp_a}
C {devices/lab_pin.sym} 320 3220 0 0 {name=l_mnsplit_c2_d lab=comp_b}
C {devices/lab_pin.sym} 320 3280 0 0 {name=l_mnsplit_c2_s lab=vss}
C {devices/lab_pin.sym} 320 3250 0 0 {name=l_mnsplit_c2_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 2850 0 0 {name=MPkeep_t W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2850 0 0 {name=l_mpkeep_t_g lab=comp_b}
C {devices/lab_pin.sym} 620 2820 0 0 {name=l_mpkeep_t_s lab=vdd}
C {devices/lab_pin.sym} 620 2880 0 0 {name=l_mpkeep_t_d lab=true_b}
C {devices/lab_pin.sym} 620 2850 0 0 {name=l_mpkeep_t_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2950 0 0 {name=MNkeep_t W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2950 0 0 {name=l_mnkeep_t_g lab=comp_b}
C {devices/lab_pin.sym} 620 2920 0 0 {name=l_mnkeep_t_d lab=true_b}
C {devices/lab_pin.sym} 620 2980 0 0 {name=l_mnkeep_t_s lab=vss}
C {devices/lab_pin.sym} 620 2950 0 0 {name=l_mnkeep_t_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 3150 0 0 {name=MPkeep_c W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 3150 0 0 {name=l_mpkeep_c_g lab=true_b}
C {devices/lab_pin.sym} 620 3120 0 0 {name=l_mpkeep_c_s lab=vdd}
C {devices/lab_pin.sym} 620 3180 0 0 {name=l_mpkeep_c_d lab=comp_b}
C {devices/lab_pin.sym} 620 3150 0 0 {name=l_mpkeep_c_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 3250 0 0 {name=MNkeep_c W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 3250 0 0 {name=l_mnkeep_c_g lab=true_b}
C {devices/lab_pin.sym} 620 3220 0 0 {name=l_mnkeep_c_d lab=comp_b}
C {devices/lab_pin.sym} 620 3280 0 0 {name=l_mnkeep_c_s lab=vss}
C {devices/lab_pin.sym} 620 3250 0 0 {name=l_mnkeep_c_b lab=vss}
T {weak cross-coupled pair pulls the
two paths' edges together} 660 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2850 0 0 {name=MPout_t W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 2850 0 0 {name=l_mpout_t_g lab=true_b}
C {devices/lab_pin.sym} 920 2820 0 0 {name=l_mpout_t_s lab=vdd}
C {devices/lab_pin.sym} 920 2880 0 0 {name=l_mpout_t_d lab=clk}
C {devices/lab_pin.sym} 920 2850 0 0 {name=l_mpout_t_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2950 0 0 {name=MNout_t W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 2950 0 0 {name=l_mnout_t_g lab=true_b}
C {devices/lab_pin.sym} 920 2920 0 0 {name=l_mnout_t_d lab=clk}
C {devices/lab_pin.sym} 920 2980 0 0 {name=l_mnout_t_s lab=vss}
C {devices/lab_pin.sym} 920 2950 0 0 {name=l_mnout_t_b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 3150 0 0 {name=MPout_c W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 3150 0 0 {name=l_mpout_c_g lab=comp_b}
C {devices/lab_pin.sym} 920 3120 0 0 {name=l_mpout_c_s lab=vdd}
C {devices/lab_pin.sym} 920 3180 0 0 {name=l_mpout_c_d lab=clk_b}
C {devices/lab_pin.sym} 920 3150 0 0 {name=l_mpout_c_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 3250 0 0 {name=MNout_c W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 3250 0 0 {name=l_mnout_c_g lab=comp_b}
C {devices/lab_pin.sym} 920 3220 0 0 {name=l_mnout_c_d lab=clk_b}
C {devices/lab_pin.sym} 920 3280 0 0 {name=l_mnout_c_s lab=vss}
C {devices/lab_pin.sym} 920 3250 0 0 {name=l_mnout_c_b lab=vss}
T {W=2/4: 30 ps edge into a slicer clock, about 20 fF} 960 3050 0 0 0.2 0.2 {}
