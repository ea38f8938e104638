v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -520 0 0 {name=p3 lab=in_a}
C {devices/ipin.sym} 0 -480 0 0 {name=p4 lab=in_b}
C {devices/opin.sym} 0 -440 0 0 {name=p5 lab=clk_p}
C {devices/opin.sym} 0 -400 0 0 {name=p6 lab=clk_n}
C {devices/opin.sym} 0 -360 0 0 {name=p7 lab=clk_div}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M1
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 lab=in_a}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l3 lab=x1_a}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l4 lab=vdd}
T {first regenerating stage} 260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M2
W=1.2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l5 lab=x1_a}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 lab=in_a}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l8 lab=vss}
T {small, so the tap stage with its 10 fF of wire stays fast at ss_cold} 260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M3
W=6
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l10 lab=x1_a}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l11 lab=x2_a}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l12 lab=vdd}
T {fanout near 2 from the first stage} 560 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=M4
W=2.4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l13 lab=x2_a}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l14 lab=x1_a}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l16 lab=vss}
T {p/n 2.5} 560 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M5
W=11
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l18 lab=x2_a}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l19 lab=clk_p}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l20 lab=vdd}
T {drives the 50 fF outside load} 860 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M6
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l21 lab=clk_p}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l22 lab=x2_a}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l24 lab=vss}
T {p/n 2.75} 860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=M7
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l26 lab=x1_a}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l27 lab=div_a}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l28 lab=vdd}
T {own branch keeps the divider clock off clk_p} 1160 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=M8
W=0.8
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -230 0 0 {name=l29 lab=div_a}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l30 lab=x1_a}
C {devices/lab_pin.sym} 1120 -170 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l32 lab=vss}
T {p/n 2.5} 1160 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M9
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l34 lab=div_a}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l35 lab=clk_div}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l36 lab=vdd}
T {full swing into the two flip-flop clock inputs at 3.4 GHz ss_cold} 1460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M10
W=1.2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l37 lab=clk_div}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l38 lab=div_a}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l40 lab=vss}
T {p/n 2.5} 1460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=M11
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -330 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l42 lab=x1_a}
C {devices/lab_pin.sym} 1720 -270 0 0 {name=l43 lab=x1_b}
C {devices/lab_pin.sym} 1720 -300 0 0 {name=l44 lab=vdd}
T {cross-coupled pair, two thirds of the first stage} 1760 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=M12
W=0.8
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -230 0 0 {name=l45 lab=x1_b}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l46 lab=x1_a}
C {devices/lab_pin.sym} 1720 -170 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=l48 lab=vss}
T {pulls both sides to the line crossing, which the threshold shift over corners would move} 1760 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M13
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l50 lab=in_b}
C {devices/lab_pin.sym} 220 230 0 0 {name=l51 lab=x1_b}
C {devices/lab_pin.sym} 220 200 0 0 {name=l52 lab=vdd}
T {first regenerating stage} 260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M14
W=1.2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 270 0 0 {name=l53 lab=x1_b}
C {devices/lab_pin.sym} 180 300 0 0 {name=l54 lab=in_b}
C {devices/lab_pin.sym} 220 330 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 220 300 0 0 {name=l56 lab=vss}
T {small, so the tap stage with its 10 fF of wire stays fast at ss_cold} 260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=M15
W=6
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 170 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 480 200 0 0 {name=l58 lab=x1_b}
C {devices/lab_pin.sym} 520 230 0 0 {name=l59 lab=x2_b}
C {devices/lab_pin.sym} 520 200 0 0 {name=l60 lab=vdd}
T {fanout near 2 from the first stage} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M16
W=2.4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 270 0 0 {name=l61 lab=x2_b}
C {devices/lab_pin.sym} 480 300 0 0 {name=l62 lab=x1_b}
C {devices/lab_pin.sym} 520 330 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 520 300 0 0 {name=l64 lab=vss}
T {p/n 2.5} 560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M17
W=11
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l66 lab=x2_b}
C {devices/lab_pin.sym} 820 230 0 0 {name=l67 lab=clk_n}
C {devices/lab_pin.sym} 820 200 0 0 {name=l68 lab=vdd}
T {drives the 50 fF outside load} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M18
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 270 0 0 {name=l69 lab=clk_n}
C {devices/lab_pin.sym} 780 300 0 0 {name=l70 lab=x2_b}
C {devices/lab_pin.sym} 820 330 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l72 lab=vss}
T {p/n 2.75} 860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=M19
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l74 lab=x1_b}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l76 lab=vdd}
T {gate-only copy of the divider branch} 1160 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M20
W=0.8
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l78 lab=x1_b}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l80 lab=vss}
T {balances the load of x1_a} 1160 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=M21
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l82 lab=x1_b}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l83 lab=x1_a}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l84 lab=vdd}
T {cross-coupled pair, two thirds of the first stage} 1760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M22
W=0.8
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l85 lab=x1_a}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l86 lab=x1_b}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l88 lab=vss}
T {pulls both sides to the line crossing, which the threshold shift over corners would move} 1760 290 0 0 0.2 0.2 {}
