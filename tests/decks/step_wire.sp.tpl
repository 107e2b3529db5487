* otter step @TITLE@
.include "@WIRE@"

vin @DRIVER@ 0 pwl(0 0 @START@ 0 @END@ 1)
xwire @PORTS@ @NET@
@LOADS@

.control
set num_threads=1
set numdgt=10

* one transient for each sink, its edge and step matched to its Elmore delay
@RUNS@
.endc
.end
