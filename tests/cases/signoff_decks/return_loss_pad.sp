return loss of 50 ohm and 200 fF a side, worst at 7 GHz
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp sp2 50
Rsn sn sn2 50
Csp sp2 padp 100n
Csn sn2 padn 100n
Rtp padp 0 50
Rtn padn 0 50
Cpp padp 0 200f
Cpn padn 0 200f
.control
set wr_singlescale
set wr_vecnames
ac dec 50 10meg 7g
wrdata return_loss.txt v(padp) v(padn) v(sp) v(sn)
.endc
.end
