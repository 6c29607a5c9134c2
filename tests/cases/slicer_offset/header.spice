* ss
* models from $PDK_ROOT/asap7/models/ngspice in a real run; these tests never simulate the header
.option seed=1
.temp 100
.param vdd=0.665
.param res_scale=1.2
.param cap_scale=1.2
.param wire_ff=0.15
.param wire_scale=1
