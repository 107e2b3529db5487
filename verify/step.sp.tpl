* step bench @TITLE@
@WIRE@

vstep @DRIVER@ 0 pwl(@PWL@)
xwire @PORTS@ @NET@
@LOADS@

.control
set num_threads=1
set numdgt=10
@RUNS@
.endc
.end
