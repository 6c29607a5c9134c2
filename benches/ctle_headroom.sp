hesvar ctle tail headroom on a long run at the ripple trough
Vsup vdd 0 {vdd-0.015}
Iterm vdd ibt 20u
Ictle vdd ibc 20u
* a long run of ones: 0.36 V differential at the pads
Vsp sp 0 pwl(0 0 100p 0 120p 0.36 1.2n 0.36)
Vsn sn 0 pwl(0 0 100p 0 120p -0.36 1.2n -0.36)
Rsp sp sp2 50
Rsn sn sn2 50
Csp sp2 padp 100n
Csn sn2 padn 100n
Cwp padp 0 {wire_ff*1f*wire_scale*cap_scale}
Cwn padn 0 {wire_ff*1f*wire_scale*cap_scale}
Xterm padp padn tp tn ibt vdd 0 rx_term
Xctle tp tn op on 0 vdd 0 ibc vdd 0 ctle
* the vga's input pair
Cvp op 0 {5f*cap_scale}
Cvn on 0 {5f*cap_scale}
.tran 1p 1.2n
.control
run
meas tran srcn_min min v(xctle.srcn) from=0.2n to=1.2n
meas tran srcp_min min v(xctle.srcp) from=0.2n to=1.2n
let tail_vds_min_mv = 1000*min(srcn_min, srcp_min)
print tail_vds_min_mv
.endc
.end
