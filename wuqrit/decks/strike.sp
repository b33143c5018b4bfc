* Wuqrit strike search: @DRIVER@ driving @FANOUT@ pin @PIN@, @LABEL@
@HEADER@
@INCLUDES@
.option noinit

* Supplies, inputs, driver, fan-out and external load on the driver's output
@CIRCUIT@

* Strike current of equation (4), shaped by a unit source and scaled by the transconductance,
* so that each charge is one alter of the gain and never a new parse of the deck
vshape shape 0 exp(0 1 @DELAY@ @TAU_BETA@ @DELAY@ @TAU_ALPHA@)
gstrike @STRUCK@ 0 shape 0 0

.control
set num_threads=1
set numdgt=10
@SEARCHES@
quit 0
.endc
.end
