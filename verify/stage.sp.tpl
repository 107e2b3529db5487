* stage bench @TITLE@ at @CORNER@
.include "@HEADER@"
* KLU: the same figures as the default solver on two of these decks at tt, in half the time or less
.option klu
@CELLS@
@WIRES@

vpwr vpwr 0 @VDD@
vin in 0 pwl(0 0 1e-9 0)

@STAGES@

.control
set num_threads=1
set numdgt=10
@SAVE@
@RUNS@
.endc
.end
