* testinv: a behavioural inverter, a test cell written for the characteriser's end-to-end test
.subckt testinv A Y VGND VPWR rdrive=10k
cin A VGND 2f
cm A Y 0.5f

* The source steps at 40% of the supply within a few millivolts of input,
* far less than one time step of the deck, so the output is an RC response
* from a known instant.
bsw sw VGND v = 0.5 * v(VPWR, VGND) * (1 - tanh((v(A, VGND) - 0.4 * v(VPWR, VGND)) / 1m))
rdrive sw Y {rdrive}
cint Y VGND 1f
.ends
