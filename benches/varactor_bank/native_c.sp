.csparam gate_area_native_c = 141.5
.subckt bank_native_c vss line_a line_b fine
* 21 fingers of 3/0.5 on each conductor, low band, sized for the most even slope
xm1a fine line_a fine vss sky130_fd_pr__nfet_01v8 L=0.5 W=63 nf=21 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xm1b fine line_b fine vss sky130_fd_pr__nfet_01v8 L=0.5 W=63 nf=21 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* 22 fingers of 10/0.5 on each conductor, high band, the 10 um bin
xm2a fine line_a fine vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=220 nf=22 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xm2b fine line_b fine vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=220 nf=22 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
.ends
