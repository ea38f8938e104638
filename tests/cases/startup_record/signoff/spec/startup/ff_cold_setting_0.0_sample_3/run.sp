startup: whole rtwo from a seeded random kick, with mismatch
.option seed=3 reltol=1e-3 method=trap
.param setting=0.0
.end
