* Leakage of @CELL@: the supply current at the operating point of every input vector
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
