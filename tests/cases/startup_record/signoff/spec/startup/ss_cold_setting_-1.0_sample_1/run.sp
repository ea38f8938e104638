startup: whole rtwo from a seeded random kick, with mismatch
.option seed=1 reltol=1e-3 method=trap
.param setting=-1.0
.param setting=0
.param setting=-1.0
.end
