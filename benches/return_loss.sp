hesvar return loss at the pads
* sdd11 from the pad voltage under a matched 100 ohm differential source
Vsup vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref ibt ibc ibv ibd ibse ibso ibh1 ibh2 ibrde ibree ibrdo ibreo vdd 0 bias
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp sp2 50
Rsn sn sn2 50
Csp sp2 padp 100n
Csn sn2 padn 100n
Xterm padp padn tp tn ibt vdd 0 rx_term
Xctle tp tn cp cn vdd 0 vdd ibc vdd 0 ctle
* pad routing, one wire load a side
Cwp padp 0 {wire_ff*1f*wire_scale*cap_scale}
Cwn padn 0 {wire_ff*1f*wire_scale*cap_scale}
* the vga's input pair, 5 fF a side with its wiring
Cvp cp 0 {5f*cap_scale}
Cvn cn 0 {5f*cap_scale}
.control
set wr_singlescale
set wr_vecnames
ac dec 50 10meg 7g
wrdata return_loss.txt v(padp) v(padn) v(sp) v(sn)
.endc
.end
