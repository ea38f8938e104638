* extracted-style core: each vtune resistor at the top level, either orientation
.subckt rtwo_core vdd vss vtune coarse0 coarse1 coarse2 tap_a tap_b drv_a0 drv_b0
+ drv_a1 drv_b1
X0 n_fine_0 vtune vss sky130_fd_pr__res_high_po_0p69 l=4.2
X10 n_fine_0 drv_a0 n_fine_0 vss sky130_fd_pr__nfet_01v8 W=195 L=0.5 nf=65
X1 vtune n_fine_1 vss sky130_fd_pr__res_high_po_0p69 l=4.2
X11 n_fine_1 drv_a0 n_fine_1 vss sky130_fd_pr__nfet_01v8 W=195 L=0.5 nf=65
X2 n_fine_2 vtune vss sky130_fd_pr__res_high_po_0p69 l=4.2
X12 n_fine_2 drv_a0 n_fine_2 vss sky130_fd_pr__nfet_01v8 W=195 L=0.5 nf=65
X3 vtune n_fine_3 vss sky130_fd_pr__res_high_po_0p69 l=4.2
X13 n_fine_3 drv_a0 n_fine_3 vss sky130_fd_pr__nfet_01v8 W=195 L=0.5 nf=65
X4 n_fine_4 vtune vss sky130_fd_pr__res_high_po_0p69 l=4.2
X14 n_fine_4 drv_a0 n_fine_4 vss sky130_fd_pr__nfet_01v8 W=195 L=0.5 nf=65
X5 vtune n_fine_5 vss sky130_fd_pr__res_high_po_0p69 l=4.2
X15 n_fine_5 drv_a0 n_fine_5 vss sky130_fd_pr__nfet_01v8 W=195 L=0.5 nf=65
X6 n_fine_6 vtune vss sky130_fd_pr__res_high_po_0p69 l=4.2
X16 n_fine_6 drv_a0 n_fine_6 vss sky130_fd_pr__nfet_01v8 W=195 L=0.5 nf=65
X7 vtune n_fine_7 vss sky130_fd_pr__res_high_po_0p69 l=4.2
X17 n_fine_7 drv_a0 n_fine_7 vss sky130_fd_pr__nfet_01v8 W=195 L=0.5 nf=65
X30 drv_a0 trg_a0 n_x vss sky130_fd_pr__nfet_01v8_lvt W=30.8 L=0.15 nf=4
.ends rtwo_core
