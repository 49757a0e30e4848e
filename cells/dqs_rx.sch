v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dqs_rx.sch: differential strobe receiver, two CMOS clocks
------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -500 0 0 {name=p1 lab=dqs_t}
C {devices/ipin.sym} -400 -460 0 0 {name=p2 lab=dqs_c}
C {devices/ipin.sym} -400 -420 0 0 {name=p3 lab=en}
C {devices/opin.sym} -300 -500 0 0 {name=p4 lab=clk}
C {devices/opin.sym} -300 -460 0 0 {name=p7 lab=clk_b}
C {devices/iopin.sym} -200 -500 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -460 0 0 {name=p6 lab=vss}
T {------------------------------------------------------------
enable and bias
------------------------------------------------------------} 0 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -250 0 0 {name=MPen W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l_mpen_g lab=en}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l_mpen_s lab=vdd}
C {devices/lab_pin.sym} 120 -220 0 0 {name=l_mpen_d lab=en_b}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l_mpen_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=MNen W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l_mnen_g lab=en}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l_mnen_d lab=en_b}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l_mnen_s lab=vss}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l_mnen_b lab=vss}
T {minimum size: static enable} 160 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=MPbias_sw W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l_mpbias_sw_g lab=en_b}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l_mpbias_sw_s lab=vdd}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l_mpbias_sw_d lab=bias_top}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l_mpbias_sw_b lab=vdd}
T {W=2: drops under 1 % of the supply} 400 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -250 0 0 {name=Rbias L=3.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -280 0 0 {name=l_rbias_p lab=bias_top}
C {devices/lab_pin.sym} 600 -220 0 0 {name=l_rbias_m lab=bias}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l_rbias_b lab=vss}
T {about 20 kohm: 50 uA reference} 640 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=MNbias W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l_mnbias_g lab=bias}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l_mnbias_d lab=bias}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l_mnbias_s lab=vss}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l_mnbias_b lab=vss}
T {L=0.5: mirror follows the tail closely} 760 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=MNbias_off W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l_mnbias_off_g lab=en_b}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l_mnbias_off_d lab=bias}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l_mnbias_off_s lab=vss}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l_mnbias_off_b lab=vss}
T {holds the tail off in idle} 1060 -150 0 0 0.2 0.2 {}
T {------------------------------------------------------------
input pair and symmetric load: both output edges are mirror driven
------------------------------------------------------------} 0 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 350 0 0 {name=MNtail W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 350 0 0 {name=l_mntail_g lab=bias}
C {devices/lab_pin.sym} 120 320 0 0 {name=l_mntail_d lab=tail}
C {devices/lab_pin.sym} 120 380 0 0 {name=l_mntail_s lab=vss}
C {devices/lab_pin.sym} 120 350 0 0 {name=l_mntail_b lab=vss}
T {4x reference: 200 uA tail} 160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 250 0 0 {name=MNin_t W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 250 0 0 {name=l_mnin_t_g lab=dqs_t}
C {devices/lab_pin.sym} 120 220 0 0 {name=l_mnin_t_d lab=load_t}
C {devices/lab_pin.sym} 120 280 0 0 {name=l_mnin_t_s lab=tail}
C {devices/lab_pin.sym} 120 250 0 0 {name=l_mnin_t_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MNin_c W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 250 0 0 {name=l_mnin_c_g lab=dqs_c}
C {devices/lab_pin.sym} 320 220 0 0 {name=l_mnin_c_d lab=load_c}
C {devices/lab_pin.sym} 320 280 0 0 {name=l_mnin_c_s lab=tail}
C {devices/lab_pin.sym} 320 250 0 0 {name=l_mnin_c_b lab=vss}
T {W=4: steers the tail fully at 0.3 V a side} 360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPload_t W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 100 0 0 {name=l_mpload_t_g lab=load_t}
C {devices/lab_pin.sym} 120 70 0 0 {name=l_mpload_t_s lab=vdd}
C {devices/lab_pin.sym} 120 130 0 0 {name=l_mpload_t_d lab=load_t}
C {devices/lab_pin.sym} 120 100 0 0 {name=l_mpload_t_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MPload_c W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=l_mpload_c_g lab=load_c}
C {devices/lab_pin.sym} 320 70 0 0 {name=l_mpload_c_s lab=vdd}
C {devices/lab_pin.sym} 320 130 0 0 {name=l_mpload_c_d lab=load_c}
C {devices/lab_pin.sym} 320 100 0 0 {name=l_mpload_c_b lab=vdd}
T {W=4 diode loads} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MPmir_t W=8 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 100 0 0 {name=l_mpmir_t_g lab=load_t}
C {devices/lab_pin.sym} 620 70 0 0 {name=l_mpmir_t_s lab=vdd}
C {devices/lab_pin.sym} 620 130 0 0 {name=l_mpmir_t_d lab=sense}
C {devices/lab_pin.sym} 620 100 0 0 {name=l_mpmir_t_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MPmir_c W=8 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 100 0 0 {name=l_mpmir_c_g lab=load_c}
C {devices/lab_pin.sym} 820 70 0 0 {name=l_mpmir_c_s lab=vdd}
C {devices/lab_pin.sym} 820 130 0 0 {name=l_mpmir_c_d lab=mirror}
C {devices/lab_pin.sym} 820 100 0 0 {name=l_mpmir_c_b lab=vdd}
T {2x mirrors: 200 uA slews the sense node;
wide loads keep the pair saturated at 1.4 V common mode} 660 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MNmir_d W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 250 0 0 {name=l_mnmir_d_g lab=mirror}
C {devices/lab_pin.sym} 820 220 0 0 {name=l_mnmir_d_d lab=mirror}
C {devices/lab_pin.sym} 820 280 0 0 {name=l_mnmir_d_s lab=vss}
C {devices/lab_pin.sym} 820 250 0 0 {name=l_mnmir_d_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MNmir_o W=2.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 250 0 0 {name=l_mnmir_o_g lab=mirror}
C {devices/lab_pin.sym} 620 220 0 0 {name=l_mnmir_o_d lab=sense}
C {devices/lab_pin.sym} 620 280 0 0 {name=l_mnmir_o_s lab=vss}
T {1.2x pull-down: evens the slower
mirror-of-mirror falling edge} 480 300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 250 0 0 {name=l_mnmir_o_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MNsense_off W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 250 0 0 {name=l_mnsense_off_g lab=en_b}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l_mnsense_off_d lab=sense}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l_mnsense_off_s lab=vss}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l_mnsense_off_b lab=vss}
T {idle: sense low, so clk rests low;
MNsense2_off holds clk_b low alike} 1060 250 0 0 0.2 0.2 {}
T {------------------------------------------------------------
output buffer
------------------------------------------------------------} 0 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 650 0 0 {name=MPbuf1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 650 0 0 {name=l_mpbuf1_g lab=sense}
C {devices/lab_pin.sym} 120 620 0 0 {name=l_mpbuf1_s lab=vdd}
C {devices/lab_pin.sym} 120 680 0 0 {name=l_mpbuf1_d lab=sense_b}
C {devices/lab_pin.sym} 120 650 0 0 {name=l_mpbuf1_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 750 0 0 {name=MNbuf1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 750 0 0 {name=l_mnbuf1_g lab=sense}
C {devices/lab_pin.sym} 120 720 0 0 {name=l_mnbuf1_d lab=sense_b}
C {devices/lab_pin.sym} 120 780 0 0 {name=l_mnbuf1_s lab=vss}
C {devices/lab_pin.sym} 120 750 0 0 {name=l_mnbuf1_b lab=vss}
T {small: light load on the sense node} 160 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 650 0 0 {name=MPbuf2 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 650 0 0 {name=l_mpbuf2_g lab=sense_b}
C {devices/lab_pin.sym} 420 620 0 0 {name=l_mpbuf2_s lab=vdd}
C {devices/lab_pin.sym} 420 680 0 0 {name=l_mpbuf2_d lab=clk}
C {devices/lab_pin.sym} 420 650 0 0 {name=l_mpbuf2_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=MNbuf2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 750 0 0 {name=l_mnbuf2_g lab=sense_b}
C {devices/lab_pin.sym} 420 720 0 0 {name=l_mnbuf2_d lab=clk}
C {devices/lab_pin.sym} 420 780 0 0 {name=l_mnbuf2_s lab=vss}
C {devices/lab_pin.sym} 420 750 0 0 {name=l_mnbuf2_b lab=vss}
T {W=4/2: 40 ps edge into the delay line input, about 15 fF} 460 700 0 0 0.2 0.2 {}

T {------------------------------------------------------------
second branch: the first mirrored, dqs_c for dqs_t, so clk_b rises at the
falling crossing through the same devices that raise clk at the rising one
------------------------------------------------------------} 0 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=MPmir2_c W=8 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l_mpmir2_c_g lab=load_c}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l_mpmir2_c_s lab=vdd}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l_mpmir2_c_d lab=sense2}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l_mpmir2_c_b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=MPmir2_t W=8 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l_mpmir2_t_g lab=load_t}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l_mpmir2_t_s lab=vdd}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l_mpmir2_t_d lab=mirror2}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l_mpmir2_t_b lab=vdd}
T {as MPmir_t and MPmir_c, inputs exchanged} 660 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1250 0 0 {name=MNmir2_d W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1250 0 0 {name=l_mnmir2_d_g lab=mirror2}
C {devices/lab_pin.sym} 820 1220 0 0 {name=l_mnmir2_d_d lab=mirror2}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l_mnmir2_d_s lab=vss}
C {devices/lab_pin.sym} 820 1250 0 0 {name=l_mnmir2_d_b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=MNmir2_o W=2.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l_mnmir2_o_g lab=mirror2}
C {devices/lab_pin.sym} 620 1220 0 0 {name=l_mnmir2_o_d lab=sense2}
C {devices/lab_pin.sym} 620 1280 0 0 {name=l_mnmir2_o_s lab=vss}
C {devices/lab_pin.sym} 620 1250 0 0 {name=l_mnmir2_o_b lab=vss}
T {as MNmir_d and MNmir_o} 480 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1250 0 0 {name=MNsense2_off W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1250 0 0 {name=l_mnsense2_off_g lab=en_b}
C {devices/lab_pin.sym} 1020 1220 0 0 {name=l_mnsense2_off_d lab=sense2}
C {devices/lab_pin.sym} 1020 1280 0 0 {name=l_mnsense2_off_s lab=vss}
C {devices/lab_pin.sym} 1020 1250 0 0 {name=l_mnsense2_off_b lab=vss}
T {as MNsense_off} 1060 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1450 0 0 {name=MPbuf1_b W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1450 0 0 {name=l_mpbuf1_b_g lab=sense2}
C {devices/lab_pin.sym} 120 1420 0 0 {name=l_mpbuf1_b_s lab=vdd}
C {devices/lab_pin.sym} 120 1480 0 0 {name=l_mpbuf1_b_d lab=sense2_b}
C {devices/lab_pin.sym} 120 1450 0 0 {name=l_mpbuf1_b_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1550 0 0 {name=MNbuf1_b W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1550 0 0 {name=l_mnbuf1_b_g lab=sense2}
C {devices/lab_pin.sym} 120 1520 0 0 {name=l_mnbuf1_b_d lab=sense2_b}
C {devices/lab_pin.sym} 120 1580 0 0 {name=l_mnbuf1_b_s lab=vss}
C {devices/lab_pin.sym} 120 1550 0 0 {name=l_mnbuf1_b_b lab=vss}
T {as MPbuf1 and MNbuf1} 160 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1450 0 0 {name=MPbuf2_b W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1450 0 0 {name=l_mpbuf2_b_g lab=sense2_b}
C {devices/lab_pin.sym} 420 1420 0 0 {name=l_mpbuf2_b_s lab=vdd}
C {devices/lab_pin.sym} 420 1480 0 0 {name=l_mpbuf2_b_d lab=clk_b}
C {devices/lab_pin.sym} 420 1450 0 0 {name=l_mpbuf2_b_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1550 0 0 {name=MNbuf2_b W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1550 0 0 {name=l_mnbuf2_b_g lab=sense2_b}
C {devices/lab_pin.sym} 420 1520 0 0 {name=l_mnbuf2_b_d lab=clk_b}
C {devices/lab_pin.sym} 420 1580 0 0 {name=l_mnbuf2_b_s lab=vss}
C {devices/lab_pin.sym} 420 1550 0 0 {name=l_mnbuf2_b_b lab=vss}
T {as MPbuf2 and MNbuf2} 460 1500 0 0 0.2 0.2 {}
