v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -320 0 0 {name=p3 lab=in}
C {devices/opin.sym} 0 -280 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M1
W=1.3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l4 lab=vdd}
T {small first stage, a few fF of gate on the pin} 360 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=M2
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l6 lab=mid}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l8 lab=vss}
T {small first stage, a few fF of gate on the pin} 360 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=M3
W=10
L=0.15
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l11 lab=out}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l12 lab=vdd}
T {about 400 ohm to vdd, where the units sit on their flat end} 760 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -250 0 0 {name=M4
W=10
L=0.15
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l13 lab=mid}
C {devices/lab_pin.sym} 720 -280 0 0 {name=l14 lab=out}
C {devices/lab_pin.sym} 720 -220 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l16 lab=vss}
T {about 90 ohm to vss, where the units are steep, so bus noise stays well under the fine-control path} 760 -270 0 0 0.2 0.2 {}
