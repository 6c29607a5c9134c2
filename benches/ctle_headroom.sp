hesvar ctle tail headroom on a long run at the ripple trough
Vsup vdd 0 {vdd-0.015}
Iref vdd iref 50u
Xbias iref ibt ibc ibv ibd ibse ibso ibh1 ibh2 ibrde ibree ibrdo ibreo vdd 0 bias
* a long run of ones at the lane's level: its driver's 0.4 V a side from 50 ohm, through the channel's 2.75 ohm a
* side at dc (0.24 dB), into the termination, 0.39 V differential at the pads at tt
Vsp sp 0 pwl(0 0 100p 0 120p 0.4 1.2n 0.4)
Vsn sn 0 pwl(0 0 100p 0 120p -0.4 1.2n -0.4)
Rsp sp sp2 52.75
Rsn sn sn2 52.75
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
set wr_singlescale
set wr_vecnames
run
wrdata ctle_headroom.txt v(xctle.srcn) v(xctle.srcp)
.endc
.end
