.subckt cell_flat
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.396 pd=2.73 as=0.744 ps=5.42 w=2.4 l=0.15
X1 s g d b sky130_fd_pr__nfet_01v8 ad=0.396 pd= as=0.396 ps=2.73 w=2.4 l=0.15
C0 g d 0.26271f
.ends
