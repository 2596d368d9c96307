.temp 27
.param vdd=2.5
