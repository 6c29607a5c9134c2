rc low-pass with a known pole, two resistor values
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
set appendwrite
ac lin 201 0 1e9
let h = v(out) / v(in)
wrdata rc.dat h
alter r1 = 2k
ac lin 201 0 1e9
let h = v(out) / v(in)
wrdata rc.dat h
.endc
.end
