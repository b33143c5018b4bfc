* Truth table of one cell by DC operating points
@HEADER@
.include @NETLIST@

vpwr vpwr 0 @VDD@
vgnd vgnd 0 0
@SOURCES@
xcell @PORTS@ @CELL@

.control
set num_threads=1
set numdgt=10
@CASES@
quit 0
.endc

.end
