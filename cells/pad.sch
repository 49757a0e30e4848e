v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pad.sch: DQ pad with ESD diodes and pad capacitance
------------------------------------------------------------} -200 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -160 -120 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -160 -80 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -160 -40 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=D1
model=diode_pd2nw_05v5_esd
area=50
perim=30
spiceprefix=X
}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 lab=pad}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l2 lab=vdd}
T {pad to vdd, 10 x 5 um:
clamps positive zaps, modest
area keeps the pad load low;
ESD variant, because the plain
model stalls transients at 0 V} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 200 0 0 0 {name=D2
model=diode_pw2nd_05v5_esd
area=50
perim=30
spiceprefix=X
}
C {devices/lab_pin.sym} 200 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l4 lab=pad}
T {vss to pad, 10 x 5 um:
clamps negative zaps} 160 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 0 0 0 {name=Cw_pad
m=1
value=81f
footprint=1206
device="pad metal estimate"}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=pad}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=vss}
T {pad metal estimate: bond pad
and ring routing to substrate,
sets the total to 200 fF at 0.9 V} 360 50 0 0 0.2 0.2 {}
