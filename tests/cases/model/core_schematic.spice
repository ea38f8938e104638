* schematic-style core: one varactor_slice a slice
.subckt rtwo_core vdd vss vtune coarse0 coarse1 coarse2 tap_a tap_b drv_a0 drv_b0
xvar0 vss drv_a0 drv_b0 vtune cbus0 cbus1 cbus2 varactor_slice
xamp0 vdd vss drv_a0 drv_b0 trg_a0 trg_b0 pre_a0 pre_b0 phased_cell
xvar1 vss drv_a1 drv_b1 vtune cbus0 cbus1 cbus2 varactor_slice
xamp1 vdd vss drv_a1 drv_b1 trg_a1 trg_b1 pre_a1 pre_b1 phased_cell
xvar2 vss drv_a2 drv_b2 vtune cbus0 cbus1 cbus2 varactor_slice
xamp2 vdd vss drv_a2 drv_b2 trg_a2 trg_b2 pre_a2 pre_b2 phased_cell
xvar3 vss drv_a3 drv_b3 vtune cbus0 cbus1 cbus2 varactor_slice
xamp3 vdd vss drv_a3 drv_b3 trg_a3 trg_b3 pre_a3 pre_b3 phased_cell
xvar4 vss drv_a4 drv_b4 vtune cbus0 cbus1 cbus2 varactor_slice
xamp4 vdd vss drv_a4 drv_b4 trg_a4 trg_b4 pre_a4 pre_b4 phased_cell
xvar5 vss drv_a5 drv_b5 vtune cbus0 cbus1 cbus2 varactor_slice
xamp5 vdd vss drv_a5 drv_b5 trg_a5 trg_b5 pre_a5 pre_b5 phased_cell
xvar6 vss drv_a6 drv_b6 vtune cbus0 cbus1 cbus2 varactor_slice
xamp6 vdd vss drv_a6 drv_b6 trg_a6 trg_b6 pre_a6 pre_b6 phased_cell
xvar7 vss drv_a7 drv_b7 vtune cbus0 cbus1 cbus2 varactor_slice
xamp7 vdd vss drv_a7 drv_b7 trg_a7 trg_b7 pre_a7 pre_b7 phased_cell
.ends rtwo_core
