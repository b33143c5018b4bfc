* @TITLE@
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
