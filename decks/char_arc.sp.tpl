* otter char @CELL@ @CORNER@ @RELATED@ to @PIN@ with @STATE@
@SETUP@
.temp @TEMP@

vvpwr vpwr 0 @VDD@
vin @INPUT@ 0 pwl(0 0 1e-9 0)
xdut @PORTS@ @SUBCKT@
cl @OUTPUT@ 0 1e-15

.control
set num_threads=1
set numdgt=10
@POINTS@
.endc
.end
