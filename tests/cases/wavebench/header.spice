* stand-in for the sign-off header in tests/wavebench.test: the stand-in ngspice reads no models
.temp 25
