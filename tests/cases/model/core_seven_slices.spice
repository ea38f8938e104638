* a core with seven slices
.subckt rtwo_core vdd vss vtune coarse0 coarse1 coarse2 tap_a tap_b drv_a0 drv_b0
xvar0 vss drv_a0 drv_b0 vtune cbus0 cbus1 cbus2 varactor_slice
xvar1 vss drv_a1 drv_b1 vtune cbus0 cbus1 cbus2 varactor_slice
xvar2 vss drv_a2 drv_b2 vtune cbus0 cbus1 cbus2 varactor_slice
xvar3 vss drv_a3 drv_b3 vtune cbus0 cbus1 cbus2 varactor_slice
xvar4 vss drv_a4 drv_b4 vtune cbus0 cbus1 cbus2 varactor_slice
xvar5 vss drv_a5 drv_b5 vtune cbus0 cbus1 cbus2 varactor_slice
xvar6 vss drv_a6 drv_b6 vtune cbus0 cbus1 cbus2 varactor_slice
.ends rtwo_core
