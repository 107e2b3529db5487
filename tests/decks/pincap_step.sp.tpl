* otter pincap step @TITLE@
@SETUP@
.temp @TEMP@

vvpwr vpwr 0 @VDD@
vstep drive 0 pwl(0 0 @T0@ 0 @T1@ @VDD@ @T2@ @VDD@ @T3@ 0)

@CIRCUITS@

.control
set num_threads=1
set numdgt=10
tran @STEP@ @STOP@ 0 @STEP@
@MEASURES@
.endc
.end
