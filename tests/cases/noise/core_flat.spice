* flat core in the form of the project's extraction: one row a device
.subckt rtwo_core vdd vss vtune coarse0 coarse1 coarse2 tap_a tap_b
+ drv_a0 drv_b0 trg_a0 trg_b0 pre_a0 pre_b0 drv_a1 drv_b1 trg_a1 trg_b1 pre_a1 pre_b1 drv_a2 drv_b2 trg_a2 trg_b2 pre_a2 pre_b2 drv_a3 drv_b3 trg_a3 trg_b3 pre_a3 pre_b3 drv_a4 drv_b4 trg_a4 trg_b4 pre_a4 pre_b4 drv_a5 drv_b5 trg_a5 trg_b5 pre_a5 pre_b5 drv_a6 drv_b6 trg_a6 trg_b6 pre_a6 pre_b6 drv_a7 drv_b7 trg_a7 trg_b7 pre_a7 pre_b7
X0 n_dn_a0 trg_a0 drv_a0 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X1 drv_a0 trg_a0 n_up_a0 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X2 n_dn_a0 pre_a0 n_sn_a0 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X3 n_up_a0 pre_a0 n_sp_a0 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X4 n_fine_0 drv_a0 n_fine_0 vss sky130_fd_pr__nfet_01v8 W=195 L=0.5 nf=65
X5 vdd drv_a0 vdd vdd sky130_fd_pr__pfet_01v8 W=13.5 L=0.15
X6 n_dn_b0 trg_b0 drv_b0 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X7 drv_b0 trg_b0 n_up_b0 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X8 n_dn_b0 pre_b0 n_sn_b0 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X9 n_up_b0 pre_b0 n_sp_b0 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X10 n_fine_0 drv_b0 n_fine_0 vss sky130_fd_pr__nfet_01v8 W=195 L=0.5 nf=65
X11 vdd drv_b0 vdd vdd sky130_fd_pr__pfet_01v8 W=13.5 L=0.15
X12 n_fine_0 vtune vss sky130_fd_pr__res_high_po_0p69 l=4.2
X13 drv_a1 trg_a1 n_dn_a1 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X14 n_up_a1 trg_a1 drv_a1 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X15 n_dn_a1 pre_a1 n_sn_a1 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X16 n_up_a1 pre_a1 n_sp_a1 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X17 n_fine_1 drv_a1 n_fine_1 vss sky130_fd_pr__nfet_01v8 W=195 L=0.5 nf=65
X18 vdd drv_a1 vdd vdd sky130_fd_pr__pfet_01v8 W=13.5 L=0.15
X19 drv_b1 trg_b1 n_dn_b1 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X20 n_up_b1 trg_b1 drv_b1 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X21 n_dn_b1 pre_b1 n_sn_b1 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X22 n_up_b1 pre_b1 n_sp_b1 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X23 n_fine_1 drv_b1 n_fine_1 vss sky130_fd_pr__nfet_01v8 W=195 L=0.5 nf=65
X24 vdd drv_b1 vdd vdd sky130_fd_pr__pfet_01v8 W=13.5 L=0.15
X25 n_fine_1 vtune vss sky130_fd_pr__res_high_po_0p69 l=4.2
X26 n_dn_a2 trg_a2 drv_a2 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X27 drv_a2 trg_a2 n_up_a2 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X28 n_dn_a2 pre_a2 n_sn_a2 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X29 n_up_a2 pre_a2 n_sp_a2 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X30 n_fine_2 drv_a2 n_fine_2 vss sky130_fd_pr__nfet_01v8 W=195 L=0.5 nf=65
X31 vdd drv_a2 vdd vdd sky130_fd_pr__pfet_01v8 W=13.5 L=0.15
X32 n_dn_b2 trg_b2 drv_b2 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X33 drv_b2 trg_b2 n_up_b2 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X34 n_dn_b2 pre_b2 n_sn_b2 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X35 n_up_b2 pre_b2 n_sp_b2 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X36 n_fine_2 drv_b2 n_fine_2 vss sky130_fd_pr__nfet_01v8 W=195 L=0.5 nf=65
X37 vdd drv_b2 vdd vdd sky130_fd_pr__pfet_01v8 W=13.5 L=0.15
X38 n_fine_2 vtune vss sky130_fd_pr__res_high_po_0p69 l=4.2
X39 drv_a3 trg_a3 n_dn_a3 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X40 n_up_a3 trg_a3 drv_a3 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X41 n_dn_a3 pre_a3 n_sn_a3 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X42 n_up_a3 pre_a3 n_sp_a3 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X43 n_fine_3 drv_a3 n_fine_3 vss sky130_fd_pr__nfet_01v8 W=195 L=0.5 nf=65
X44 vdd drv_a3 vdd vdd sky130_fd_pr__pfet_01v8 W=13.5 L=0.15
X45 drv_b3 trg_b3 n_dn_b3 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X46 n_up_b3 trg_b3 drv_b3 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X47 n_dn_b3 pre_b3 n_sn_b3 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X48 n_up_b3 pre_b3 n_sp_b3 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X49 n_fine_3 drv_b3 n_fine_3 vss sky130_fd_pr__nfet_01v8 W=195 L=0.5 nf=65
X50 vdd drv_b3 vdd vdd sky130_fd_pr__pfet_01v8 W=13.5 L=0.15
X51 n_fine_3 vtune vss sky130_fd_pr__res_high_po_0p69 l=4.2
X52 n_dn_a4 trg_a4 drv_a4 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X53 drv_a4 trg_a4 n_up_a4 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X54 n_dn_a4 pre_a4 n_sn_a4 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X55 n_up_a4 pre_a4 n_sp_a4 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X56 n_fine_4 drv_a4 n_fine_4 vss sky130_fd_pr__nfet_01v8 W=195 L=0.5 nf=65
X57 vdd drv_a4 vdd vdd sky130_fd_pr__pfet_01v8 W=13.5 L=0.15
X58 n_dn_b4 trg_b4 drv_b4 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X59 drv_b4 trg_b4 n_up_b4 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X60 n_dn_b4 pre_b4 n_sn_b4 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X61 n_up_b4 pre_b4 n_sp_b4 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X62 n_fine_4 drv_b4 n_fine_4 vss sky130_fd_pr__nfet_01v8 W=195 L=0.5 nf=65
X63 vdd drv_b4 vdd vdd sky130_fd_pr__pfet_01v8 W=13.5 L=0.15
X64 n_fine_4 vtune vss sky130_fd_pr__res_high_po_0p69 l=4.2
X65 drv_a5 trg_a5 n_dn_a5 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X66 n_up_a5 trg_a5 drv_a5 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X67 n_dn_a5 pre_a5 n_sn_a5 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X68 n_up_a5 pre_a5 n_sp_a5 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X69 n_fine_5 drv_a5 n_fine_5 vss sky130_fd_pr__nfet_01v8 W=195 L=0.5 nf=65
X70 vdd drv_a5 vdd vdd sky130_fd_pr__pfet_01v8 W=13.5 L=0.15
X71 drv_b5 trg_b5 n_dn_b5 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X72 n_up_b5 trg_b5 drv_b5 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X73 n_dn_b5 pre_b5 n_sn_b5 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X74 n_up_b5 pre_b5 n_sp_b5 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X75 n_fine_5 drv_b5 n_fine_5 vss sky130_fd_pr__nfet_01v8 W=195 L=0.5 nf=65
X76 vdd drv_b5 vdd vdd sky130_fd_pr__pfet_01v8 W=13.5 L=0.15
X77 n_fine_5 vtune vss sky130_fd_pr__res_high_po_0p69 l=4.2
X78 n_dn_a6 trg_a6 drv_a6 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X79 drv_a6 trg_a6 n_up_a6 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X80 n_dn_a6 pre_a6 n_sn_a6 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X81 n_up_a6 pre_a6 n_sp_a6 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X82 n_fine_6 drv_a6 n_fine_6 vss sky130_fd_pr__nfet_01v8 W=195 L=0.5 nf=65
X83 vdd drv_a6 vdd vdd sky130_fd_pr__pfet_01v8 W=13.5 L=0.15
X84 n_dn_b6 trg_b6 drv_b6 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X85 drv_b6 trg_b6 n_up_b6 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X86 n_dn_b6 pre_b6 n_sn_b6 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X87 n_up_b6 pre_b6 n_sp_b6 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X88 n_fine_6 drv_b6 n_fine_6 vss sky130_fd_pr__nfet_01v8 W=195 L=0.5 nf=65
X89 vdd drv_b6 vdd vdd sky130_fd_pr__pfet_01v8 W=13.5 L=0.15
X90 n_fine_6 vtune vss sky130_fd_pr__res_high_po_0p69 l=4.2
X91 drv_a7 trg_a7 n_dn_a7 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X92 n_up_a7 trg_a7 drv_a7 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X93 n_dn_a7 pre_a7 n_sn_a7 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X94 n_up_a7 pre_a7 n_sp_a7 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X95 n_fine_7 drv_a7 n_fine_7 vss sky130_fd_pr__nfet_01v8 W=195 L=0.5 nf=65
X96 vdd drv_a7 vdd vdd sky130_fd_pr__pfet_01v8 W=13.5 L=0.15
X97 drv_b7 trg_b7 n_dn_b7 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X98 n_up_b7 trg_b7 drv_b7 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X99 n_dn_b7 pre_b7 n_sn_b7 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
X100 n_up_b7 pre_b7 n_sp_b7 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
X101 n_fine_7 drv_b7 n_fine_7 vss sky130_fd_pr__nfet_01v8 W=195 L=0.5 nf=65
X102 vdd drv_b7 vdd vdd sky130_fd_pr__pfet_01v8 W=13.5 L=0.15
X103 n_fine_7 vtune vss sky130_fd_pr__res_high_po_0p69 l=4.2
X104 cbus0 n_x vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends rtwo_core
