* typical corner, 27 C
.temp 27
.param vdd=1.8
