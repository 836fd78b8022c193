* tt_27
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.8
