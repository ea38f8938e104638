* no rtwo_core here
.subckt phased_cell vdd vss
.ends phased_cell
