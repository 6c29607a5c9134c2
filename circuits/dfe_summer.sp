* dfe_summer: current-mode summer, main pair and two signed taps on shared loads
.subckt dfe_summer inp inn d1p d1n d2p d2n ih1p ih1n ih2p ih2n outp outn ibias vdd vss
* junction per fin: fin pitch 27 nm by contacted gate pitch 54 nm with both 54 nm walls, half of it on a
* diffusion shared in a stack (ASAP7 PDK Design Rule Manual, Sections 3.3 and 3.4)
* the kit's cards set no junction capacitance, so BSIM-CMG's defaults apply, about 0.05 fF a fin
.param jarea=1.458e-15 jper=108n jarea_shared=0.729e-15 jper_shared=54n

* bias diode, 5 uA per fin as in the ctle
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
* 1.0 mA main tail
Ntail src ibias vss vss nmos_lvt l=20n nfin=200 asej={200*jarea} adej={200*jarea} psej={200*jper} pdej={200*jper}

* main pair, 5 uA per fin for gm near 1/rl
Nmp outn inp src vss nmos_lvt l=20n nfin=100 asej={100*jarea} adej={100*jarea} psej={100*jper} pdej={100*jper}
Nmn outp inn src vss nmos_lvt l=20n nfin=100 asej={100*jarea} adej={100*jarea} psej={100*jper} pdej={100*jper}

* h1: the ip tail subtracts the last decision, the in tail adds it
* 24 fins leave the tap tail 0.25 V at 0.3 mA with the gate at the rail
Nh1pa outp d1p ih1p vss nmos_lvt l=20n nfin=24 asej={24*jarea} adej={24*jarea} psej={24*jper} pdej={24*jper}
Nh1pb outn d1n ih1p vss nmos_lvt l=20n nfin=24 asej={24*jarea} adej={24*jarea} psej={24*jper} pdej={24*jper}
Nh1na outn d1p ih1n vss nmos_lvt l=20n nfin=24 asej={24*jarea} adej={24*jarea} psej={24*jper} pdej={24*jper}
Nh1nb outp d1n ih1n vss nmos_lvt l=20n nfin=24 asej={24*jarea} adej={24*jarea} psej={24*jper} pdej={24*jper}

* h2, the same range as h1
Nh2pa outp d2p ih2p vss nmos_lvt l=20n nfin=24 asej={24*jarea} adej={24*jarea} psej={24*jper} pdej={24*jper}
Nh2pb outn d2n ih2p vss nmos_lvt l=20n nfin=24 asej={24*jarea} adej={24*jarea} psej={24*jper} pdej={24*jper}
Nh2na outn d2p ih2n vss nmos_lvt l=20n nfin=24 asej={24*jarea} adej={24*jarea} psej={24*jper} pdej={24*jper}
Nh2nb outp d2n ih2n vss nmos_lvt l=20n nfin=24 asej={24*jarea} adej={24*jarea} psej={24*jper} pdej={24*jper}

* loads: 200 ohm, main gain about 1.3, common mode 0.55 to 0.6 V
Rlp vdd outp {200*res_scale}
Rln vdd outn {200*res_scale}

Cw_outp outp vss {wire_ff*1f*wire_scale*cap_scale}
Cw_outn outn vss {wire_ff*1f*wire_scale*cap_scale}
Cw_src src vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ibias ibias vss {wire_ff*1f*wire_scale*cap_scale}
.ends dfe_summer
