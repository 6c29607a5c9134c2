return loss of 25 ohm a side against 100 ohm differential, 9.54 dB at every frequency
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp sp2 50
Rsn sn sn2 50
Csp sp2 padp 100n
Csn sn2 padn 100n
Rtp padp 0 25
Rtn padn 0 25
.control
set wr_singlescale
set wr_vecnames
ac dec 50 10meg 7g
wrdata return_loss.txt v(padp) v(padn) v(sp) v(sn)
.endc
.end
