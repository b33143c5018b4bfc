* Switching threshold of one input pin by DC sweeps
@HEADER@
.include @NETLIST@

vpwr vpwr 0 @VDD@
vgnd vgnd 0 0
@SOURCES@
xcell @PORTS@ @CELL@

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
@SWEEPS@
quit 0
.endc

.end
