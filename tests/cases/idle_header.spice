* idle test header
.option seed=1 method=gear reltol=1e-4 klu
.temp 85
.param vdd=1.32
