.subckt slicer inp inn refp refn clk q qb vdd vss

* strongarm
* 24 fins: evaluation current for both pairs
Ntail tail clk vss vss nmos_lvt l=20n nfin=24
* 8 fins: input pair, regeneration speed against clock load
Ninp xp inp tail vss nmos_lvt l=20n nfin=8
* 8 fins: matches ninp
Ninn xn inn tail vss nmos_lvt l=20n nfin=8
* 8 fins: same as the input pair, so the threshold follows ref 1:1
Nrefn xp refn tail vss nmos_lvt l=20n nfin=8
* 8 fins: matches nrefn
Nrefp xn refp tail vss nmos_lvt l=20n nfin=8
* 8 fins: cross-coupled nmos, regeneration speed
Nlatn on op xp vss nmos_lvt l=20n nfin=8
* 8 fins: matches nlatn
Nlatp op on xn vss nmos_lvt l=20n nfin=8
* 6 fins: cross-coupled pmos, restores the high side to the rail
Nplatn on op vdd vdd pmos_lvt l=20n nfin=6
* 6 fins: matches nplatn
Nplatp op on vdd vdd pmos_lvt l=20n nfin=6

* precharge
* 4 fins: outputs back to vdd well inside the low phase
Npreon on clk vdd vdd pmos_lvt l=20n nfin=4
* 4 fins: matches npreon
Npreop op clk vdd vdd pmos_lvt l=20n nfin=4
* 2 fins: clears the internal nodes, small clock load
Nprexp xp clk vdd vdd pmos_lvt l=20n nfin=2
* 2 fins: matches nprexp
Nprexn xn clk vdd vdd pmos_lvt l=20n nfin=2

* output latch
* gate the set drivers through a second inverter, never from on/op directly
* a pmos gate on on/op loads it differently for each held state, which gave 3.6 mV of hysteresis
* 2 fins: first inverter, small load on the strongarm
Ninvon_n onb on vss vss nmos_lvt l=20n nfin=2
* 4 fins: fast rise of onb
Ninvon_p onb on vdd vdd pmos_lvt l=20n nfin=4
* 2 fins: matches ninvon_n
Ninvop_n opb op vss vss nmos_lvt l=20n nfin=2
* 4 fins: matches ninvon_p
Ninvop_p opb op vdd vdd pmos_lvt l=20n nfin=4
* 4 fins: fast fall of ond, which turns the set driver on
Nbufon_n ond onb vss vss nmos_lvt l=20n nfin=4
* 2 fins: restores ond during precharge
Nbufon_p ond onb vdd vdd pmos_lvt l=20n nfin=2
* 4 fins: matches nbufon_n
Nbufop_n opd opb vss vss nmos_lvt l=20n nfin=4
* 2 fins: matches nbufon_p
Nbufop_p opd opb vdd vdd pmos_lvt l=20n nfin=2
* 8 fins: pulls q up into 4 fF within 10 ps at ss
Nsetq q ond vdd vdd pmos_lvt l=20n nfin=8
* 6 fins: pulls q down into 4 fF
Nclrq q opb vss vss nmos_lvt l=20n nfin=6
* 8 fins: matches nsetq
Nsetqb qb opd vdd vdd pmos_lvt l=20n nfin=8
* 6 fins: matches nclrq
Nclrqb qb onb vss vss nmos_lvt l=20n nfin=6
* 1 fin keepers: hold q and qb through precharge, weak against the drivers
Nkeepq_n q qb vss vss nmos_lvt l=20n nfin=1
Nkeepq_p q qb vdd vdd pmos_lvt l=20n nfin=1
Nkeepqb_n qb q vss vss nmos_lvt l=20n nfin=1
Nkeepqb_p qb q vdd vdd pmos_lvt l=20n nfin=1

* wire loads
Cw_tail tail vss {wire_ff*1f*wire_scale*cap_scale}
Cw_xp xp vss {wire_ff*1f*wire_scale*cap_scale}
Cw_xn xn vss {wire_ff*1f*wire_scale*cap_scale}
Cw_on on vss {wire_ff*1f*wire_scale*cap_scale}
Cw_op op vss {wire_ff*1f*wire_scale*cap_scale}
Cw_onb onb vss {wire_ff*1f*wire_scale*cap_scale}
Cw_opb opb vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ond ond vss {wire_ff*1f*wire_scale*cap_scale}
Cw_opd opd vss {wire_ff*1f*wire_scale*cap_scale}
Cw_q q vss {wire_ff*1f*wire_scale*cap_scale}
Cw_qb qb vss {wire_ff*1f*wire_scale*cap_scale}

.ends slicer
