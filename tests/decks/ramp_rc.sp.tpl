rc ladder driven by a saturated ramp
vin in 0 pwl(0 0 @START@ 0 @END@ 1)
r1 in n1 @R1@
c1 n1 0 @C1@
r2 n1 n2 @R2@
c2 n2 0 @C2@
r3 n2 n3 @R3@
c3 n3 0 @C3@

.control
set num_threads=1
set numdgt=10
tran @STEP@ @STOP@ 0 @STEP@

meas tran tpd trig v(in) val=0.5 rise=1 targ v(n3) val=0.5 rise=1
meas tran tlow when v(n3)=@LOW@ rise=1
meas tran thigh when v(n3)=@HIGH@ rise=1
let slew = thigh - tlow
print tpd >> figures.txt
print slew >> figures.txt
quit 0
.endc
.end
