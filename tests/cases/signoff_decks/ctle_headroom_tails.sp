ctle tail headroom: two tail nodes with known minima, and a deeper dip on both before the window
.param srcn_low=0.12 srcp_low=0.15
.subckt tails
Vn srcn 0 pwl(0 0.3 0.1n 0.05 0.15n 0.3 0.8n 0.3 0.9n {srcn_low} 1n 0.3 1.2n 0.28)
Vp srcp 0 pwl(0 0.3 0.1n 0.05 0.15n 0.3 0.5n 0.3 0.6n {srcp_low} 0.7n 0.3 1.2n 0.28)
.ends tails
Xctle tails
.tran 1p 1.2n
.control
set wr_singlescale
set wr_vecnames
run
wrdata ctle_headroom.txt v(xctle.srcn) v(xctle.srcp)
.endc
.end
