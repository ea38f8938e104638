.csparam gate_area_two_native = 147
.subckt bank_two_native vss line_a line_b fine
* 70 fingers of 1/0.6 on each conductor, the 0.6 um bin, whose band lies about 0.2 V below the 0.5 um one
xm1a fine line_a fine vss sky130_fd_pr__nfet_03v3_nvt L=0.6 W=70 nf=70 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xm1b fine line_b fine vss sky130_fd_pr__nfet_03v3_nvt L=0.6 W=70 nf=70 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* 21 fingers of 10/0.5 on each conductor, high band, the 10 um bin
xm2a fine line_a fine vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=210 nf=21 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xm2b fine line_b fine vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=210 nf=21 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
.ends
