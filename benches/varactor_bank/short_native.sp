.csparam gate_area_short_native = 141.6
.subckt bank_short_native vss line_a line_b fine
* 19 fingers of 4/0.35 on each conductor, low band at a shorter channel, for about twice the channel q
xm1a fine line_a fine vss sky130_fd_pr__nfet_01v8 L=0.35 W=76 nf=19 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xm1b fine line_b fine vss sky130_fd_pr__nfet_01v8 L=0.35 W=76 nf=19 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* 23 fingers of 10/0.5 on each conductor, high band, the 10 um bin
xm2a fine line_a fine vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=230 nf=23 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xm2b fine line_b fine vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=230 nf=23 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
.ends
