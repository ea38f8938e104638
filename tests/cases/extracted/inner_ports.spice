.subckt inner d g s b
.ends
