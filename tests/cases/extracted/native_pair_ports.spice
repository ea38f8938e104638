.subckt native_pair d g s b
.ends native_pair
