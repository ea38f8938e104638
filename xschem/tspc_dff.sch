v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -520 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} 0 -480 0 0 {name=p4 lab=d}
C {devices/opin.sym} 0 -440 0 0 {name=p5 lab=q}
C {devices/opin.sym} 0 -400 0 0 {name=p6 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M1
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l3 lab=n1}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l4 lab=vdd}
T {series pull-up of x, must rise within the clock-low half at 3.2 GHz ss_hot} 260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M2
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l5 lab=n1}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l7 lab=x}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l8 lab=vdd}
T {same width as M1} 260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=M3
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l10 lab=d}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l12 lab=vss}
T {single pull-down, kept small to load d little} 260 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M4
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l15 lab=y}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l16 lab=vdd}
T {precharges y within the clock-low half} 560 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -160 0 0 {name=M5
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -190 0 0 {name=l17 lab=y}
C {devices/lab_pin.sym} 480 -160 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l19 lab=n2}
C {devices/lab_pin.sym} 520 -160 0 0 {name=l20 lab=vss}
T {evaluation stack, discharges y early in the clock-high half} 560 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=M6
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l21 lab=n2}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l24 lab=vss}
T {same width as M5} 560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M7
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l26 lab=y}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l27 lab=z}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l28 lab=vdd}
T {output pull-up, sets the rising edge of z} 860 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -160 0 0 {name=M8
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -190 0 0 {name=l29 lab=z}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l30 lab=y}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l31 lab=pull_down}
C {devices/lab_pin.sym} 820 -160 0 0 {name=l32 lab=vss}
T {weaker than the evaluation stack to limit the dip of z before y falls} 860 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=M9
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l33 lab=pull_down}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l36 lab=vss}
T {same width as M8} 860 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=M10
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l38 lab=z}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l39 lab=q}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l40 lab=vdd}
T {restores z to full swing} 1160 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=M11
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -230 0 0 {name=l41 lab=q}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l42 lab=z}
C {devices/lab_pin.sym} 1120 -170 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l44 lab=vss}
T {p/n 2} 1160 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M12
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l46 lab=q}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l47 lab=qb}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l48 lab=vdd}
T {static complement for the twisted ring} 1460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M13
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l49 lab=qb}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l50 lab=q}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l52 lab=vss}
T {p/n 2} 1460 -210 0 0 0.2 0.2 {}
