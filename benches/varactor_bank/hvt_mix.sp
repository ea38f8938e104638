.csparam gate_area_hvt_mix = 131
.subckt bank_hvt_mix vss line_a line_b fine
* 4 fingers of 5/0.5 on each conductor, part of the low band, at a q the model states with its well resistance
xc1a line_a fine vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=4
xc1b line_b fine vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=4
* 14 fingers of 3/0.5 on each conductor, rest of the low band
xm2a fine line_a fine vss sky130_fd_pr__nfet_01v8 L=0.5 W=42 nf=14 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xm2b fine line_b fine vss sky130_fd_pr__nfet_01v8 L=0.5 W=42 nf=14 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* 20 fingers of 10/0.5 on each conductor, high band, the 10 um bin
xm3a fine line_a fine vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=200 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xm3b fine line_b fine vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=200 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
.ends
