* stand-in for the sign-off header in tests/stagebench.test: the stand-in ngspice reads no models
.temp 25
.param vdd=1.8
