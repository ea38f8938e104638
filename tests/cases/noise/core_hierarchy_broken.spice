* hierarchical core with an instance short of one port;: the amplifier as a subcircuit whose parameters hold spaces
.subckt phased_cell vdd vss out_a out_b trg_a trg_b pre_a pre_b
XMPA2 up_a trg_a out_a vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=61.6 nf=8 ad='int((nf+1)/2) * W/nf * 0.29'
XMNA2 out_a trg_a dn_a vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30.8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
XMPB2 up_b trg_b out_b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=61.6 nf=8
XMNB2 out_b trg_b dn_b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30.8 nf=4
.ends phased_cell
.subckt rtwo_core vdd vss vtune coarse0 coarse1 coarse2 tap_a tap_b
+ drv_a0 drv_b0 trg_a0 trg_b0 pre_a0 pre_b0 drv_a1 drv_b1 trg_a1 trg_b1 pre_a1 pre_b1 drv_a2 drv_b2 trg_a2 trg_b2 pre_a2 pre_b2 drv_a3 drv_b3 trg_a3 trg_b3 pre_a3 pre_b3 drv_a4 drv_b4 trg_a4 trg_b4 pre_a4 pre_b4 drv_a5 drv_b5 trg_a5 trg_b5 pre_a5 pre_b5 drv_a6 drv_b6 trg_a6 trg_b6 pre_a6 pre_b6 drv_a7 drv_b7 trg_a7 trg_b7 pre_a7 pre_b7
xamp0 vdd vss drv_a0 drv_b0 trg_a0 trg_b0 pre_a0 pre_b0 phased_cell
xamp1 vdd vss drv_a1 drv_b1 trg_a1 trg_b1 pre_a1 pre_b1 phased_cell
xamp2 vdd vss drv_a2 drv_b2 trg_a2 trg_b2 pre_a2 pre_b2 phased_cell
xamp3 vdd vss drv_a3 drv_b3 trg_a3 trg_b3 pre_a3 pre_b3 phased_cell
xamp4 vdd vss drv_a4 drv_b4 trg_a4 trg_b4 pre_a4 pre_b4 phased_cell
xamp5 vdd vss drv_a5 drv_b5 trg_a5 trg_b5 pre_a5 pre_b5 phased_cell
xamp6 vdd vss drv_a6 drv_b6 trg_a6 trg_b6 pre_a6 pre_b6 phased_cell
xamp7 vdd vss drv_a7 drv_b7 trg_a7 trg_b7 pre_a7 phased_cell
.ends rtwo_core
