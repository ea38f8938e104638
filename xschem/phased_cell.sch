v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -560 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -520 0 0 {name=p3 lab=out_a}
C {devices/iopin.sym} -200 -480 0 0 {name=p4 lab=out_b}
C {devices/ipin.sym} -200 -440 0 0 {name=p5 lab=trg_a}
C {devices/ipin.sym} -200 -400 0 0 {name=p6 lab=trg_b}
C {devices/ipin.sym} -200 -360 0 0 {name=p7 lab=pre_a}
C {devices/ipin.sym} -200 -320 0 0 {name=p8 lab=pre_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -400 0 0 {name=MPA1
W=34.48
L=0.35
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l1 lab=sp_a}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l2 lab=up_a}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l3 lab=pre_a}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l4 lab=vdd}
T {precharge: lvt for overdrive at ss_cold, L 0.35 is the lvt pfet minimum, 1.4 times the first cut for the tap wires' loss and 1.12 times more for the start at ss_hot} 160 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -300 0 0 {name=MPA2
W=68.96
L=0.35
nf=8
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l5 lab=up_a}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l6 lab=out_a}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l7 lab=trg_a}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l8 lab=vdd}
T {trigger: twice the precharge width so the precharge gate sets the current} 160 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -160 0 0 {name=MNA2
W=34.48
L=0.15
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -190 0 0 {name=l9 lab=out_a}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l10 lab=dn_a}
C {devices/lab_pin.sym} 80 -160 0 0 {name=l11 lab=trg_a}
C {devices/lab_pin.sym} 120 -160 0 0 {name=l12 lab=vss}
T {trigger: twice the precharge width, same reason} 160 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -60 0 0 {name=MNA1
W=17.24
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l13 lab=dn_a}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l14 lab=sn_a}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l15 lab=pre_a}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l16 lab=vss}
T {precharge: lvt, sized with the pfet for zero average line current} 160 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MPB1
W=34.48
L=0.35
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l17 lab=sp_b}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l18 lab=up_b}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l19 lab=pre_b}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l20 lab=vdd}
T {precharge: lvt for overdrive at ss_cold, L 0.35 is the lvt pfet minimum, 1.4 times the first cut for the tap wires' loss and 1.12 times more for the start at ss_hot} 660 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MPB2
W=68.96
L=0.35
nf=8
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l21 lab=up_b}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l22 lab=out_b}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l23 lab=trg_b}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l24 lab=vdd}
T {trigger: twice the precharge width so the precharge gate sets the current} 660 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -160 0 0 {name=MNB2
W=34.48
L=0.15
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -190 0 0 {name=l25 lab=out_b}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l26 lab=dn_b}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l27 lab=trg_b}
C {devices/lab_pin.sym} 620 -160 0 0 {name=l28 lab=vss}
T {trigger: twice the precharge width, same reason} 660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -60 0 0 {name=MNB1
W=17.24
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l29 lab=dn_b}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l30 lab=sn_b}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l31 lab=pre_b}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l32 lab=vss}
T {precharge: lvt, sized with the pfet for zero average line current} 660 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1100 -300 0 0 {name=R1
W=5
L=2.8
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1100 -330 0 0 {name=lr1 lab=vdd}
C {devices/lab_pin.sym} 1100 -270 0 0 {name=lr2 lab=sp_a}
C {sky130_fd_pr/res_generic_po.sym} 1300 -300 0 0 {name=R2
W=5
L=2.8
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1300 -330 0 0 {name=lr3 lab=sn_a}
C {devices/lab_pin.sym} 1300 -270 0 0 {name=lr4 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 1500 -300 0 0 {name=R3
W=5
L=2.8
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1500 -330 0 0 {name=lr5 lab=vdd}
C {devices/lab_pin.sym} 1500 -270 0 0 {name=lr6 lab=sp_b}
C {sky130_fd_pr/res_generic_po.sym} 1700 -300 0 0 {name=R4
W=5
L=2.8
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1700 -330 0 0 {name=lr7 lab=sn_b}
C {devices/lab_pin.sym} 1700 -270 0 0 {name=lr8 lab=vss}
T {source resistors: 27 ohm of degeneration cut the gain at ff_cold more than at ss_hot, so a reverse wave dies at ff_cold while ss_hot still starts; 30 ohm until the longer precharge tap gave ff_cold more direction} 1100 -420 0 0 0.2 0.2 {}
