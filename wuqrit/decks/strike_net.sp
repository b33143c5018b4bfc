* Wuqrit strike in context: net @NET@ of @DESIGN@, driven by @DRIVER@, @LABEL@
@HEADER@
.include @NETLIST@
.option noinit

* Supplies, the driver's and the fan-out cells' inputs, the cells, and the net's RC network from the SPEF
@CIRCUIT@

* Strike current of equation (4) on the driver's output pin, shaped by a unit source and scaled by the
* transconductance, so that each charge is one alter of the gain
vshape shape 0 exp(0 1 @DELAY@ @TAU_BETA@ @DELAY@ @TAU_ALPHA@)
gstrike @STRUCK@ 0 shape 0 0

.control
set num_threads=1
set numdgt=10
@SEARCHES@
quit 0
.endc
.end
