.csparam gate_area_hvt = 62.5
.subckt bank_hvt vss line_a line_b fine
* 25 fingers of 5/0.5 on each conductor, about 300 fF of range at tt
xc1a line_a fine vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=25
xc1b line_b fine vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=25
.ends
