.csparam gate_area_lvt_native = 125
.subckt bank_lvt_native vss line_a line_b fine
* 6 fingers of 5/0.5 on each conductor, low band
xc1a line_a fine vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=6
xc1b line_b fine vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=6
* 22 fingers of 10/0.5 on each conductor, high band, the 10 um bin
xm2a fine line_a fine vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=220 nf=22 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xm2b fine line_b fine vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=220 nf=22 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
.ends
