* wave bench @CELL@ @RELATED@ to @PIN@ with @STATE@ at @CORNER@
.include "@HEADER@"
.include "@NETLIST@"

vpwr vpwr 0 @VDD@
vin in 0 pwl(0 0 1e-9 0)
xdut @NODES@ @CELL@
cl out 0 1e-15

.control
set num_threads=1
set numdgt=10
save in out
@POINTS@
.endc
.end
