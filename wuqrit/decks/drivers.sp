* Holding states of @CELL@: output level, restoring current at vdd/2 and gate levels
@HEADER@
.include @NETLIST@

@CIRCUIT@

.control
set num_threads=1
set numdgt=10
@CASES@
quit 0
.endc

.end
