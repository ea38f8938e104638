.subckt cell vdd b s g en d q p
.ends cell
