* tt_10y header in the form that signoff writes for a bench
.temp 25
.param vdd=1.8
.param sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc=-0.0164622
.param sw_vth0_sky130_fd_pr__nfet_01v8_mc=0.0083465
