v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vref_dac.sch: 7-bit resistor-string reference with switch tree
------------------------------------------------------------} -1000 -1600 0 0 0.4 0.4 {}
T {Every tap sits 1/244 of vdd above the one below it, so the ratio alone sets vref
and the string is monotonic by construction. The half units at both ends centre
code 0 on 0.42 vdd and code 127 on 0.94 vdd.} -1000 -1480 0 0 0.3 0.3 {}
C {devices/ipin.sym} -1000 -1300 0 0 {name=p1 lab=code[6:0]}
C {devices/opin.sym} -900 -1300 0 0 {name=p2 lab=vref}
C {devices/iopin.sym} -900 -1260 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -900 -1220 0 0 {name=p4 lab=vss}

T {code complements} -1000 -1150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 -1040 0 0 {name=MP1[6:0] W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 -1070 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -920 -1040 0 0 {name=l2 lab=code[6:0]}
C {devices/lab_pin.sym} -880 -1010 0 0 {name=l3 lab=code_b[6:0]}
C {devices/lab_pin.sym} -880 -1040 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -900 -940 0 0 {name=MN1[6:0] W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 -970 0 0 {name=l5 lab=code_b[6:0]}
C {devices/lab_pin.sym} -920 -940 0 0 {name=l6 lab=code[6:0]}
C {devices/lab_pin.sym} -880 -910 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -880 -940 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -650 -1040 0 0 {name=MP2[6:0] W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -630 -1070 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -670 -1040 0 0 {name=l10 lab=code_b[6:0]}
C {devices/lab_pin.sym} -630 -1010 0 0 {name=l11 lab=code_buf[6:0]}
C {devices/lab_pin.sym} -630 -1040 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -650 -940 0 0 {name=MN2[6:0] W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -630 -970 0 0 {name=l13 lab=code_buf[6:0]}
C {devices/lab_pin.sym} -670 -940 0 0 {name=l14 lab=code_b[6:0]}
C {devices/lab_pin.sym} -630 -910 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -630 -940 0 0 {name=l16 lab=vss}
T {W=4/8: each rail carries up to 64 NMOS and 64 PMOS switch gates, about 1.4 pF,
with edges near 1 ns; the code is static, so the edge rate only adds settling time} -1000 -870 0 0 0.2 0.2 {}

T {resistor string} -1000 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -900 -680 0 0 {name=RT[13:0] W=8 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -900 -710 0 0 {name=l17 lab=vdd,upper[13:1]}
C {devices/lab_pin.sym} -900 -650 0 0 {name=l18 lab=upper[13:0]}
C {devices/lab_pin.sym} -920 -680 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -900 -560 0 0 {name=RTH[1:0] W=8 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -900 -590 0 0 {name=l20 lab=upper[0]}
C {devices/lab_pin.sym} -900 -530 0 0 {name=l21 lab=tap[127]}
C {devices/lab_pin.sym} -920 -560 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -900 -440 0 0 {name=R[126:0] W=8 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -900 -470 0 0 {name=l23 lab=tap[127:1]}
C {devices/lab_pin.sym} -900 -410 0 0 {name=l24 lab=tap[126:0]}
C {devices/lab_pin.sym} -920 -440 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -900 -320 0 0 {name=RBH[1:0] W=8 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -900 -350 0 0 {name=l26 lab=tap[0]}
C {devices/lab_pin.sym} -900 -290 0 0 {name=l27 lab=lower[101]}
C {devices/lab_pin.sym} -920 -320 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -900 -200 0 0 {name=RB[101:0] W=8 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -900 -230 0 0 {name=l29 lab=lower[101:0]}
C {devices/lab_pin.sym} -900 -170 0 0 {name=l30 lab=lower[100:0],vss}
C {devices/lab_pin.sym} -920 -200 0 0 {name=l31 lab=vss}
T {W=8 L=1, about 94 ohm a unit: 244 units give 23 kohm and 80 uA
at 1.8 V; an 8 um^2 body keeps unit mismatch near 1.5 %} -860 -800 0 0 0.2 0.2 {}
T {14 units and a parallel pair to vdd} -860 -690 0 0 0.2 0.2 {}
T {one unit a code} -860 -450 0 0 0.2 0.2 {}
T {102 units and a parallel pair to vss} -860 -330 0 0 0.2 0.2 {}

T {switch tree, LSB at the taps} -300 -780 0 0 0.3 0.3 {}
T {Every switch is a transmission gate, because taps span 0.72 to 1.78 V over the corners
and an NMOS alone cannot pass the upper codes. The NMOS are low-threshold devices, because
at code 0 of the slow corner the PMOS is cut off and the NMOS alone settles vref.
A pair per level takes the even input when its code bit is 0 and the odd input when it is 1.} -300 -1150 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -650 0 0 {name=MNA0[63:0] W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -680 0 0 {name=l32 lab=tap[126:0:2]}
C {devices/lab_pin.sym} -220 -650 0 0 {name=l33 lab=code_b[0]}
C {devices/lab_pin.sym} -180 -620 0 0 {name=l34 lab=tree0[63:0]}
C {devices/lab_pin.sym} -180 -650 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -500 0 0 {name=MPA0[63:0] W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -530 0 0 {name=l36 lab=tap[126:0:2]}
C {devices/lab_pin.sym} -220 -500 0 0 {name=l37 lab=code_buf[0]}
C {devices/lab_pin.sym} -180 -470 0 0 {name=l38 lab=tree0[63:0]}
C {devices/lab_pin.sym} -180 -500 0 0 {name=l39 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -350 0 0 {name=MNB0[63:0] W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -380 0 0 {name=l40 lab=tap[127:1:2]}
C {devices/lab_pin.sym} -220 -350 0 0 {name=l41 lab=code_buf[0]}
C {devices/lab_pin.sym} -180 -320 0 0 {name=l42 lab=tree0[63:0]}
C {devices/lab_pin.sym} -180 -350 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=MPB0[63:0] W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -230 0 0 {name=l44 lab=tap[127:1:2]}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l45 lab=code_b[0]}
C {devices/lab_pin.sym} -180 -170 0 0 {name=l46 lab=tree0[63:0]}
C {devices/lab_pin.sym} -180 -200 0 0 {name=l47 lab=vdd}
T {bit 0: N W=4, P W=8: seven in series and 3.9 pF
set a full-scale settling of 360 ns at the slow corner} -300 -740 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -650 0 0 {name=MNA1[31:0] W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -680 0 0 {name=l48 lab=tree0[62:0:2]}
C {devices/lab_pin.sym} 80 -650 0 0 {name=l49 lab=code_b[1]}
C {devices/lab_pin.sym} 120 -620 0 0 {name=l50 lab=tree1[31:0]}
C {devices/lab_pin.sym} 120 -650 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=MPA1[31:0] W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -530 0 0 {name=l52 lab=tree0[62:0:2]}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l53 lab=code_buf[1]}
C {devices/lab_pin.sym} 120 -470 0 0 {name=l54 lab=tree1[31:0]}
C {devices/lab_pin.sym} 120 -500 0 0 {name=l55 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -350 0 0 {name=MNB1[31:0] W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -380 0 0 {name=l56 lab=tree0[63:1:2]}
C {devices/lab_pin.sym} 80 -350 0 0 {name=l57 lab=code_buf[1]}
C {devices/lab_pin.sym} 120 -320 0 0 {name=l58 lab=tree1[31:0]}
C {devices/lab_pin.sym} 120 -350 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MPB1[31:0] W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l60 lab=tree0[63:1:2]}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l61 lab=code_b[1]}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l62 lab=tree1[31:0]}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l63 lab=vdd}
T {bit 1: as bit 0} 0 -740 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -650 0 0 {name=MNA2[15:0] W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -680 0 0 {name=l64 lab=tree1[30:0:2]}
C {devices/lab_pin.sym} 380 -650 0 0 {name=l65 lab=code_b[2]}
C {devices/lab_pin.sym} 420 -620 0 0 {name=l66 lab=tree2[15:0]}
C {devices/lab_pin.sym} 420 -650 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=MPA2[15:0] W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l68 lab=tree1[30:0:2]}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l69 lab=code_buf[2]}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l70 lab=tree2[15:0]}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l71 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -350 0 0 {name=MNB2[15:0] W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -380 0 0 {name=l72 lab=tree1[31:1:2]}
C {devices/lab_pin.sym} 380 -350 0 0 {name=l73 lab=code_buf[2]}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l74 lab=tree2[15:0]}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MPB2[15:0] W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l76 lab=tree1[31:1:2]}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l77 lab=code_b[2]}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l78 lab=tree2[15:0]}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l79 lab=vdd}
T {bit 2: as bit 0} 300 -740 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -650 0 0 {name=MNA3[7:0] W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -680 0 0 {name=l80 lab=tree2[14:0:2]}
C {devices/lab_pin.sym} 680 -650 0 0 {name=l81 lab=code_b[3]}
C {devices/lab_pin.sym} 720 -620 0 0 {name=l82 lab=tree3[7:0]}
C {devices/lab_pin.sym} 720 -650 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=MPA3[7:0] W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l84 lab=tree2[14:0:2]}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l85 lab=code_buf[3]}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l86 lab=tree3[7:0]}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l87 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -350 0 0 {name=MNB3[7:0] W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -380 0 0 {name=l88 lab=tree2[15:1:2]}
C {devices/lab_pin.sym} 680 -350 0 0 {name=l89 lab=code_buf[3]}
C {devices/lab_pin.sym} 720 -320 0 0 {name=l90 lab=tree3[7:0]}
C {devices/lab_pin.sym} 720 -350 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MPB3[7:0] W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l92 lab=tree2[15:1:2]}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l93 lab=code_b[3]}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l94 lab=tree3[7:0]}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l95 lab=vdd}
T {bit 3: as bit 0} 600 -740 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -650 0 0 {name=MNA4[3:0] W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -680 0 0 {name=l96 lab=tree3[6:0:2]}
C {devices/lab_pin.sym} 980 -650 0 0 {name=l97 lab=code_b[4]}
C {devices/lab_pin.sym} 1020 -620 0 0 {name=l98 lab=tree4[3:0]}
C {devices/lab_pin.sym} 1020 -650 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=MPA4[3:0] W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -530 0 0 {name=l100 lab=tree3[6:0:2]}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l101 lab=code_buf[4]}
C {devices/lab_pin.sym} 1020 -470 0 0 {name=l102 lab=tree4[3:0]}
C {devices/lab_pin.sym} 1020 -500 0 0 {name=l103 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -350 0 0 {name=MNB4[3:0] W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -380 0 0 {name=l104 lab=tree3[7:1:2]}
C {devices/lab_pin.sym} 980 -350 0 0 {name=l105 lab=code_buf[4]}
C {devices/lab_pin.sym} 1020 -320 0 0 {name=l106 lab=tree4[3:0]}
C {devices/lab_pin.sym} 1020 -350 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MPB4[3:0] W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l108 lab=tree3[7:1:2]}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l109 lab=code_b[4]}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l110 lab=tree4[3:0]}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l111 lab=vdd}
T {bits 4 to 6: N W=8, P W=16, few switches,
so they halve their share of the path resistance} 900 -740 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -650 0 0 {name=MNA5[1:0] W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -680 0 0 {name=l112 lab=tree4[2:0:2]}
C {devices/lab_pin.sym} 1280 -650 0 0 {name=l113 lab=code_b[5]}
C {devices/lab_pin.sym} 1320 -620 0 0 {name=l114 lab=tree5[1:0]}
C {devices/lab_pin.sym} 1320 -650 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -500 0 0 {name=MPA5[1:0] W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -530 0 0 {name=l116 lab=tree4[2:0:2]}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l117 lab=code_buf[5]}
C {devices/lab_pin.sym} 1320 -470 0 0 {name=l118 lab=tree5[1:0]}
C {devices/lab_pin.sym} 1320 -500 0 0 {name=l119 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -350 0 0 {name=MNB5[1:0] W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -380 0 0 {name=l120 lab=tree4[3:1:2]}
C {devices/lab_pin.sym} 1280 -350 0 0 {name=l121 lab=code_buf[5]}
C {devices/lab_pin.sym} 1320 -320 0 0 {name=l122 lab=tree5[1:0]}
C {devices/lab_pin.sym} 1320 -350 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MPB5[1:0] W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 0 {name=l124 lab=tree4[3:1:2]}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l125 lab=code_b[5]}
C {devices/lab_pin.sym} 1320 -170 0 0 {name=l126 lab=tree5[1:0]}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l127 lab=vdd}
T {bit 5: as bit 4} 1200 -740 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -650 0 0 {name=MNA6 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -680 0 0 {name=l128 lab=tree5[0]}
C {devices/lab_pin.sym} 1580 -650 0 0 {name=l129 lab=code_b[6]}
C {devices/lab_pin.sym} 1620 -620 0 0 {name=l130 lab=vref}
C {devices/lab_pin.sym} 1620 -650 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=MPA6 W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -530 0 0 {name=l132 lab=tree5[0]}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l133 lab=code_buf[6]}
C {devices/lab_pin.sym} 1620 -470 0 0 {name=l134 lab=vref}
C {devices/lab_pin.sym} 1620 -500 0 0 {name=l135 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -350 0 0 {name=MNB6 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -380 0 0 {name=l136 lab=tree5[1]}
C {devices/lab_pin.sym} 1580 -350 0 0 {name=l137 lab=code_buf[6]}
C {devices/lab_pin.sym} 1620 -320 0 0 {name=l138 lab=vref}
C {devices/lab_pin.sym} 1620 -350 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MPB6 W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l140 lab=tree5[1]}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l141 lab=code_b[6]}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l142 lab=vref}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l143 lab=vdd}
T {bit 6, MSB: as bit 4} 1500 -740 0 0 0.2 0.2 {}

T {decoupling} 1800 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -500 0 0 {name=Cdec model=cap_mim_m3_1 W=22 L=22 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -530 0 0 {name=l144 lab=vref}
C {devices/lab_pin.sym} 1900 -470 0 0 {name=l145 lab=vss}
T {W=L=22, MF=4, 3.9 pF: each rx_amp input edge kicks vref by
4.5 to 6 mV through the pair's gate; 1.8 pF would double it} 1800 -740 0 0 0.2 0.2 {}
C {devices/capa.sym} 2050 -500 0 0 {name=Cw_vref value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2050 -530 0 0 {name=l146 lab=vref}
C {devices/lab_pin.sym} 2050 -470 0 0 {name=l147 lab=vss}
T {wire estimate} 2070 -480 0 0 0.2 0.2 {}
C {devices/capa.sym} 1450 -50 0 0 {name=Cw_tree5[1:0] value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1450 -80 0 0 {name=l148 lab=tree5[1:0]}
C {devices/lab_pin.sym} 1450 -20 0 0 {name=l149 lab=vss}
T {wire estimate} 1470 -30 0 0 0.2 0.2 {}
C {devices/capa.sym} 1150 -50 0 0 {name=Cw_tree4[3:0] value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1150 -80 0 0 {name=l150 lab=tree4[3:0]}
C {devices/lab_pin.sym} 1150 -20 0 0 {name=l151 lab=vss}
T {wire estimate} 1170 -30 0 0 0.2 0.2 {}
