.subckt fet4 d g s b
.ends fet4
