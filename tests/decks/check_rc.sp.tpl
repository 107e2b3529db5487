rc step response check
vin in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out @R@
c1 out 0 @C@

.control
set num_threads=1
set numdgt=10

* step bounded to a thousandth of RC
let tau = @R@ * @C@
let tstep = tau / 1000
let tstop = 1n + 12 * tau
tran $&tstep $&tstop 0 $&tstep

meas tran tpd trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
meas tran trise trig v(out) val=0.1 rise=1 targ v(out) val=0.9 rise=1
print tpd >> figures.txt
print trise >> figures.txt
quit 0
.endc
.end
