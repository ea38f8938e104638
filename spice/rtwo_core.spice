.subckt rtwo_core vdd vss vtune coarse0 coarse1 coarse2 tap_a tap_b
+ drv_a0 drv_b0 trg_a0 trg_b0 pre_a0 pre_b0
+ drv_a1 drv_b1 trg_a1 trg_b1 pre_a1 pre_b1
+ drv_a2 drv_b2 trg_a2 trg_b2 pre_a2 pre_b2
+ drv_a3 drv_b3 trg_a3 trg_b3 pre_a3 pre_b3
+ drv_a4 drv_b4 trg_a4 trg_b4 pre_a4 pre_b4
+ drv_a5 drv_b5 trg_a5 trg_b5 pre_a5 pre_b5
+ drv_a6 drv_b6 trg_a6 trg_b6 pre_a6 pre_b6
+ drv_a7 drv_b7 trg_a7 trg_b7 pre_a7 pre_b7

* coarse bus drivers
xcoarse0 vdd vss coarse0 cbus0 coarse_driver
xcoarse1 vdd vss coarse1 cbus1 coarse_driver
xcoarse2 vdd vss coarse2 cbus2 coarse_driver

* slice 0
xamp0 vdd vss drv_a0 drv_b0 trg_a0 trg_b0 pre_a0 pre_b0 phased_cell
xvar0 vss drv_a0 drv_b0 vtune cbus0 cbus1 cbus2 varactor_slice
xtap vdd vss drv_a0 drv_b0 tap_a tap_b tap_stage

* slice 1
xamp1 vdd vss drv_a1 drv_b1 trg_a1 trg_b1 pre_a1 pre_b1 phased_cell
xvar1 vss drv_a1 drv_b1 vtune cbus0 cbus1 cbus2 varactor_slice
xload1 vdd vss drv_a1 drv_b1 line_load

* slice 2
xamp2 vdd vss drv_a2 drv_b2 trg_a2 trg_b2 pre_a2 pre_b2 phased_cell
xvar2 vss drv_a2 drv_b2 vtune cbus0 cbus1 cbus2 varactor_slice
xload2 vdd vss drv_a2 drv_b2 line_load

* slice 3
xamp3 vdd vss drv_a3 drv_b3 trg_a3 trg_b3 pre_a3 pre_b3 phased_cell
xvar3 vss drv_a3 drv_b3 vtune cbus0 cbus1 cbus2 varactor_slice
xload3 vdd vss drv_a3 drv_b3 line_load

* slice 4
xamp4 vdd vss drv_a4 drv_b4 trg_a4 trg_b4 pre_a4 pre_b4 phased_cell
xvar4 vss drv_a4 drv_b4 vtune cbus0 cbus1 cbus2 varactor_slice
xload4 vdd vss drv_a4 drv_b4 line_load

* slice 5
xamp5 vdd vss drv_a5 drv_b5 trg_a5 trg_b5 pre_a5 pre_b5 phased_cell
xvar5 vss drv_a5 drv_b5 vtune cbus0 cbus1 cbus2 varactor_slice
xload5 vdd vss drv_a5 drv_b5 line_load

* slice 6
xamp6 vdd vss drv_a6 drv_b6 trg_a6 trg_b6 pre_a6 pre_b6 phased_cell
xvar6 vss drv_a6 drv_b6 vtune cbus0 cbus1 cbus2 varactor_slice
xload6 vdd vss drv_a6 drv_b6 line_load

* slice 7
xamp7 vdd vss drv_a7 drv_b7 trg_a7 trg_b7 pre_a7 pre_b7 phased_cell
xvar7 vss drv_a7 drv_b7 vtune cbus0 cbus1 cbus2 varactor_slice
xload7 vdd vss drv_a7 drv_b7 line_load
.ends rtwo_core
