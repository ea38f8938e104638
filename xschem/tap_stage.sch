v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -300 0 0 {name=p3 lab=line_a}
C {devices/ipin.sym} 0 -260 0 0 {name=p4 lab=line_b}
C {devices/opin.sym} 0 -220 0 0 {name=p5 lab=out_a}
C {devices/opin.sym} 0 -180 0 0 {name=p6 lab=out_b}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M1
W=13.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 lab=line_a}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l3 lab=out_a}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l4 lab=vdd}
T {wide pfet lifts the threshold toward the 0.9 V line level (0.81 V at ss_cold)} 260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M2
W=3.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l5 lab=out_a}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 lab=line_a}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l8 lab=vss}
T {1.5 times the first cut, to drive its own extracted wiring at ss; about 21 fF on the line at tt with the pfet} 260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M3
W=13.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l10 lab=line_b}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l11 lab=out_b}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l12 lab=vdd}
T {wide pfet lifts the threshold toward the 0.9 V line level (0.81 V at ss_cold)} 660 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M4
W=3.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l13 lab=out_b}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l14 lab=line_b}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l16 lab=vss}
T {1.5 times the first cut, to drive its own extracted wiring at ss; about 21 fF on the line at tt with the pfet} 660 -210 0 0 0.2 0.2 {}
