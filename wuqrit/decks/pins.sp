* Input pin capacitance of @CELL@: each pin held at each rail, at every state of the other inputs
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
