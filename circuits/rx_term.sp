* rx_term: pad, split 50 ohm termination, replica-biased common mode
.subckt rx_term padp padn outp outn ibias vdd vss
* junction per fin: fin pitch 27 nm by contacted gate pitch 54 nm with both 54 nm walls, half of it on a
* diffusion shared in a stack (ASAP7 PDK Design Rule Manual, Sections 3.3 and 3.4)
* the kit's cards set no junction capacitance, so BSIM-CMG's defaults apply, about 0.05 fF a fin
.param jarea=1.458e-15 jper=108n jarea_shared=0.729e-15 jper_shared=54n

* pad and esd load
Cpadp padp vss {200f*cap_scale}
Cpadn padn vss {200f*cap_scale}

* termination, tapped at 40 % of the pad swing for the ctle
Rtp1 padp outp {30*res_scale}
Rtp2 outp ibias {20*res_scale}
Rtn1 padn outn {30*res_scale}
Rtn2 outn ibias {20*res_scale}

* the bias current runs the common-mode replica: one ctle input device over its tail headroom
* 2 fins at 20 uA, twice the ctle pair's 5 uA per fin, so the common mode sits a little high
Nrep ibias ibias rsrc vss nmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea} psej={2*jper} pdej={2*jper}
* 7.5 kohm: 0.15 V, the ctle tail's drain voltage
Rrep rsrc vss {7.5k*res_scale}
* 2 pF holds the common mode against supply ripple and the replica's 5 kohm
Cvcm ibias vss {2p*cap_scale}

Cw_outp outp vss {wire_ff*1f*wire_scale*cap_scale}
Cw_outn outn vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ibias ibias vss {wire_ff*1f*wire_scale*cap_scale}
Cw_rsrc rsrc vss {wire_ff*1f*wire_scale*cap_scale}
.ends rx_term
