* divide-by-four clock output
.subckt divider vdd vss clk clk_div4

* twisted ring of two flip-flops
xfirst vdd vss clk
+ second_qb
+ first_q first_qb tspc_dff
xsecond vdd vss clk first_q second_q second_qb tspc_dff

* output driver, 50 fF outside
* small first inverter, a light load on second_q
xm1 drive second_q vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 drive second_q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* second inverter sized for edges near 40 ps into 50 fF
xm3 clk_div4 drive vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4 clk_div4 drive vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends
