.csparam gate_area_single = 97.5
.subckt bank_single vss line_a line_b fine
* 65 fingers of 3/0.5 on each conductor, the drawn slice's fine varactor
xm1a fine line_a fine vss sky130_fd_pr__nfet_01v8 L=0.5 W=195 nf=65 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xm1b fine line_b fine vss sky130_fd_pr__nfet_01v8 L=0.5 W=195 nf=65 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
.ends
