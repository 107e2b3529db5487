* otter pincap @TITLE@
@MODELS@
.temp @TEMP@

vvpwr vpwr 0 @VDD@
vin @INPUT@ 0 dc 0 ac 1
@DUT@
cl @OUTPUT@ 0 @LOAD@

.control
set num_threads=1
set numdgt=10

* input bias steps, one small-signal point each
@POINTS@
.endc
.end
