* Switching threshold of @CELL@ pin @PIN@ by DC sweeps
@HEADER@
.include @NETLIST@

@CIRCUIT@

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
@SWEEPS@
quit 0
.endc

.end
