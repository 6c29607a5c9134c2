.subckt slicer inp inn refp refn clk q qb vdd vss params: clear_qb_fins=6
* junction per fin: fin pitch 27 nm by contacted gate pitch 54 nm with both 54 nm walls, half of it on a
* diffusion shared in a stack (ASAP7 PDK Design Rule Manual, Sections 3.3 and 3.4)
* the kit's cards set no junction capacitance, so BSIM-CMG's defaults apply, about 0.05 fF a fin
.param jarea=1.458e-15 jper=108n jarea_shared=0.729e-15 jper_shared=54n

* strongarm
* 80 fins: the junctions of the pairs and the tail slow the common-mode discharge, so the tail carries more current
Ntail tail clk vss vss nmos_lvt l=20n nfin=80 asej={80*jarea} adej={80*jarea} psej={80*jper} pdej={80*jper}
* 12 fins: input pair, regeneration speed against clock load
Ninp xp inp tail vss nmos_lvt l=20n nfin=12 asej={12*jarea} adej={12*jarea} psej={12*jper} pdej={12*jper}
* 12 fins: matches ninp
Ninn xn inn tail vss nmos_lvt l=20n nfin=12 asej={12*jarea} adej={12*jarea} psej={12*jper} pdej={12*jper}
* 12 fins: same as the input pair, so the threshold follows ref 1:1
Nrefn xp refn tail vss nmos_lvt l=20n nfin=12 asej={12*jarea} adej={12*jarea} psej={12*jper} pdej={12*jper}
* 12 fins: matches nrefn
Nrefp xn refp tail vss nmos_lvt l=20n nfin=12 asej={12*jarea} adej={12*jarea} psej={12*jper} pdej={12*jper}
* 16 fins: cross-coupled nmos, regeneration speed against the first inverters on on and op
Nlatn on op xp vss nmos_lvt l=20n nfin=16 asej={16*jarea} adej={16*jarea} psej={16*jper} pdej={16*jper}
* 16 fins: matches nlatn
Nlatp op on xn vss nmos_lvt l=20n nfin=16 asej={16*jarea} adej={16*jarea} psej={16*jper} pdej={16*jper}
* 4 fins: cross-coupled pmos, restores the high side to the rail with little load on on and op
Nplatn on op vdd vdd pmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
* 4 fins: matches nplatn
Nplatp op on vdd vdd pmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}

* precharge
* 6 fins: outputs back to vdd inside the low phase at ss, since a partial precharge left 4 mV of hysteresis
Npreon on clk vdd vdd pmos_lvt l=20n nfin=6 asej={6*jarea} adej={6*jarea} psej={6*jper} pdej={6*jper}
* 6 fins: matches npreon
Npreop op clk vdd vdd pmos_lvt l=20n nfin=6 asej={6*jarea} adej={6*jarea} psej={6*jper} pdej={6*jper}
* 6 fins: clears the internal nodes and their junctions inside the low phase at ss
Nprexp xp clk vdd vdd pmos_lvt l=20n nfin=6 asej={6*jarea} adej={6*jarea} psej={6*jper} pdej={6*jper}
* 6 fins: matches nprexp
Nprexn xn clk vdd vdd pmos_lvt l=20n nfin=6 asej={6*jarea} adej={6*jarea} psej={6*jper} pdej={6*jper}

* output latch
* gate the set drivers through a second inverter, never from on/op directly
* a pmos gate on on/op loads it differently for each held state, which gave 3.6 mV of hysteresis
* 6 fins: first inverter, small load on the strongarm
Ninvon_n onb on vss vss nmos_lvt l=20n nfin=6 asej={6*jarea} adej={6*jarea} psej={6*jper} pdej={6*jper}
* 12 fins: fast rise of onb into the clear driver and the buffer
Ninvon_p onb on vdd vdd pmos_lvt l=20n nfin=12 asej={12*jarea} adej={12*jarea} psej={12*jper} pdej={12*jper}
* 6 fins: matches ninvon_n
Ninvop_n opb op vss vss nmos_lvt l=20n nfin=6 asej={6*jarea} adej={6*jarea} psej={6*jper} pdej={6*jper}
* 12 fins: matches ninvon_p
Ninvop_p opb op vdd vdd pmos_lvt l=20n nfin=12 asej={12*jarea} adej={12*jarea} psej={12*jper} pdej={12*jper}
* 20 fins: fast fall of ond, which turns the set driver on
Nbufon_n ond onb vss vss nmos_lvt l=20n nfin=20 asej={20*jarea} adej={20*jarea} psej={20*jper} pdej={20*jper}
* 6 fins: restores ond during precharge
Nbufon_p ond onb vdd vdd pmos_lvt l=20n nfin=6 asej={6*jarea} adej={6*jarea} psej={6*jper} pdej={6*jper}
* 32 fins: fast fall of opd into the wider set driver of qb
Nbufop_n opd opb vss vss nmos_lvt l=20n nfin=32 asej={32*jarea} adej={32*jarea} psej={32*jper} pdej={32*jper}
* 6 fins: matches nbufon_p
Nbufop_p opd opb vdd vdd pmos_lvt l=20n nfin=6 asej={6*jarea} adej={6*jarea} psej={6*jper} pdej={6*jper}
* each clear driver starts a stage before the other output's set driver, so the set drivers are sized for the
* rising one of q and qb to catch up. When the falling one leads, the other half's h1 pair has both gates low,
* its tail node dips and that summer overshoots its h1 step for some 40 ps at ss
* 64 fins: pulls q up into a data decision's lane load, the long net, both tap pairs and the deserializer
Nsetq q ond vdd vdd pmos_lvt l=20n nfin=64 asej={64*jarea} adej={64*jarea} psej={64*jper} pdej={64*jper}
* 24 fins: pulls q down into the same load. A weaker driver held q's fall back for the tap, but the deserializer
* then missed bits at ss with doubled wire loads
Nclrq q opb vss vss nmos_lvt l=20n nfin=24 asej={24*jarea} adej={24*jarea} psej={24*jper} pdej={24*jper}
* 128 fins: qb carries under half of q's load, so a wide driver lets it rise before q has fallen far
Nsetqb qb opd vdd vdd pmos_lvt l=20n nfin=128 asej={128*jarea} adej={128*jarea} psej={128*jper} pdej={128*jper}
* 6 fins in a data slicer: holds qb's fall back behind the rise of q
* an error slicer drives no tap and takes 24 fins, as nclrq: near its threshold the strongarm's short pulse
* must still flip the latch before precharge, or the decision stays the last bit's
Nclrqb qb onb vss vss nmos_lvt l=20n nfin={clear_qb_fins} asej={clear_qb_fins*jarea} adej={clear_qb_fins*jarea} psej={clear_qb_fins*jper} pdej={clear_qb_fins*jper}
* 1 fin keepers: hold q and qb through precharge, weak against the drivers
Nkeepq_n q qb vss vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nkeepq_p q qb vdd vdd pmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nkeepqb_n qb q vss vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nkeepqb_p qb q vdd vdd pmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}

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
