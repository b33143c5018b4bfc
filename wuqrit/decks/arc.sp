* Timing arc of @CELL@: pin @ARC@, over the grid of input slews and loads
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
