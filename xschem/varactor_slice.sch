v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} 0 -360 0 0 {name=p2 lab=line_a}
C {devices/iopin.sym} 0 -320 0 0 {name=p3 lab=line_b}
C {devices/ipin.sym} 0 -280 0 0 {name=p4 lab=vtune}
C {devices/ipin.sym} 0 -240 0 0 {name=p5 lab=cbus0}
C {devices/ipin.sym} 0 -200 0 0 {name=p6 lab=cbus1}
C {devices/ipin.sym} 0 -160 0 0 {name=p7 lab=cbus2}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=M1
W=39.6
L=0.5
nf=12
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l1 lab=line_a}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l2 lab=fine}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l3 lab=fine}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l4 lab=vss}
T {fine, low band: 12 fingers of 3.3/0.5, steep from 0.2 to about 0.6 V; with M9 about 9 % of frequency over the control range, at most 200 MHz/V where the ring runs at three corners} 360 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=M2
W=18
L=0.5
nf=6
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l5 lab=line_a}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l6 lab=cbus0}
C {devices/lab_pin.sym} 320 -210 0 0 {name=l7 lab=cbus0}
C {devices/lab_pin.sym} 320 -240 0 0 {name=l8 lab=vss}
T {coarse unit: 6 fingers of 3.0/0.5, about 40 fF between bus at vss and bus at vdd, a 1.3 to 1.4 % step at vtune 0.8 V on the extracted node} 360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=M3
W=36
L=0.5
nf=12
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l9 lab=line_a}
C {devices/lab_pin.sym} 320 -110 0 0 {name=l10 lab=cbus1}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l11 lab=cbus1}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l12 lab=vss}
T {two units as 12 fingers} 360 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=M4
W=72
L=0.5
nf=24
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 80 0 0 {name=l13 lab=line_a}
C {devices/lab_pin.sym} 320 50 0 0 {name=l14 lab=cbus2}
C {devices/lab_pin.sym} 320 110 0 0 {name=l15 lab=cbus2}
C {devices/lab_pin.sym} 320 80 0 0 {name=l16 lab=vss}
T {four units as 24 fingers} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=M5
W=39.6
L=0.5
nf=12
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l17 lab=line_b}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l18 lab=fine}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l19 lab=fine}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l20 lab=vss}
T {mirror of M1} 1060 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -240 0 0 {name=M6
W=18
L=0.5
nf=6
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l21 lab=line_b}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l22 lab=cbus0}
C {devices/lab_pin.sym} 1020 -210 0 0 {name=l23 lab=cbus0}
C {devices/lab_pin.sym} 1020 -240 0 0 {name=l24 lab=vss}
T {mirror of M2} 1060 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -80 0 0 {name=M7
W=36
L=0.5
nf=12
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -80 0 0 {name=l25 lab=line_b}
C {devices/lab_pin.sym} 1020 -110 0 0 {name=l26 lab=cbus1}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l27 lab=cbus1}
C {devices/lab_pin.sym} 1020 -80 0 0 {name=l28 lab=vss}
T {mirror of M3} 1060 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=M8
W=72
L=0.5
nf=24
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 80 0 0 {name=l29 lab=line_b}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l30 lab=cbus2}
C {devices/lab_pin.sym} 1020 110 0 0 {name=l31 lab=cbus2}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l32 lab=vss}
T {mirror of M4} 1060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 -300 0 0 {name=R1
L=4.2
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1700 -330 0 0 {name=l33 lab=vtune}
C {devices/lab_pin.sym} 1700 -270 0 0 {name=l34 lab=fine}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l35 lab=vss}
T {2.5 kohm at tt, 2.9 kohm at ss_hot, so eight in parallel plus the 1 kohm source stay under 1.5 kohm} 1760 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 -560 0 0 {name=M9
W=220
L=0.5
nf=22
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l41 lab=line_a}
C {devices/lab_pin.sym} 320 -590 0 0 {name=l42 lab=fine}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l43 lab=fine}
C {devices/lab_pin.sym} 320 -560 0 0 {name=l44 lab=vss}
T {fine, high band: native device, 22 fingers of 10/0.5 (the kit's 10 um bin), whose threshold puts its steep part about 0.5 V above M1's, so the two tune evenly from 0.2 to 1.2 V} 360 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 -560 0 0 {name=M10
W=220
L=0.5
nf=22
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -560 0 0 {name=l45 lab=line_b}
C {devices/lab_pin.sym} 1020 -590 0 0 {name=l46 lab=fine}
C {devices/lab_pin.sym} 1020 -530 0 0 {name=l47 lab=fine}
C {devices/lab_pin.sym} 1020 -560 0 0 {name=l48 lab=vss}
T {mirror of M9} 1060 -580 0 0 0.2 0.2 {}
