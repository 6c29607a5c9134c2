* ideal corner for the slicer search test
.param vdd=0.7 res_scale=1 cap_scale=1 wire_ff=0.15 wire_scale=1
