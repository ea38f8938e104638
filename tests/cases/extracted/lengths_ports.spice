.subckt cell d g s b
.ends cell
