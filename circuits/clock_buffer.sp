.subckt clock_buffer ckp ckn ck0 ck180 dck0 dck180 vdd vss
* junction per fin: fin pitch 27 nm by contacted gate pitch 54 nm with both 54 nm walls, half of it on a
* diffusion shared in a stack (ASAP7 PDK Design Rule Manual, Sections 3.3 and 3.4)
* the kit's cards set no junction capacitance, so BSIM-CMG's defaults apply, about 0.05 fF a fin
.param jarea=1.458e-15 jper=108n jarea_shared=0.729e-15 jper_shared=54n

* termination
* 50 ohm each side: 100 ohm differential to match the source
Rtp ckp mid {50*res_scale}
Rtn ckn mid {50*res_scale}
* 200 fF: common-mode return only, the centre tap is a virtual ground for the clock
Cmid mid vss {200f*cap_scale}

* ac coupling
* 500 fF: the swing at the inverters stays within 3 % of the pins' at 7 GHz against their gate and miller load
Ccp ckp ap {500f*cap_scale}
Ccn ckn an {500f*cap_scale}

* self-biased input inverters
* 40 fins each: the inverters' own junctions load this stage most, so it is wide against the 48-fin stage
Nap1 bp ap vdd vdd pmos_lvt l=20n nfin=40 asej={40*jarea} adej={40*jarea} psej={40*jper} pdej={40*jper}
Nan1 bp ap vss vss nmos_lvt l=20n nfin=40 asej={40*jarea} adej={40*jarea} psej={40*jper} pdej={40*jper}
Nbp1 bn an vdd vdd pmos_lvt l=20n nfin=40 asej={40*jarea} adej={40*jarea} psej={40*jper} pdej={40*jper}
Nbn1 bn an vss vss nmos_lvt l=20n nfin=40 asej={40*jarea} adej={40*jarea} psej={40*jper} pdej={40*jper}
* 5 kohm: the bias follows the trip point through supply ripple, which 10 kohm tracked too slowly after the stage grew
Rfp bp ap {5k*res_scale}
Rfn bn an {5k*res_scale}

* restoring stage
* 48 fins each: fan-out of about 4 into both drivers and the keepers
Ncp2 cp bp vdd vdd pmos_lvt l=20n nfin=48 asej={48*jarea} adej={48*jarea} psej={48*jper} pdej={48*jper}
Ncn2 cp bp vss vss nmos_lvt l=20n nfin=48 asej={48*jarea} adej={48*jarea} psej={48*jper} pdej={48*jper}
Ndp2 cn bn vdd vdd pmos_lvt l=20n nfin=48 asej={48*jarea} adej={48*jarea} psej={48*jper} pdej={48*jper}
Ndn2 cn bn vss vss nmos_lvt l=20n nfin=48 asej={48*jarea} adej={48*jarea} psej={48*jper} pdej={48*jper}

* phase keepers
* 10 fins each: a fifth of the restoring stage, so every edge overrides them
Nkp1 cn cp vdd vdd pmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}
Nkn1 cn cp vss vss nmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}
Nkp2 cp cn vdd vdd pmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}
Nkn2 cp cn vss vss nmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}

* slicer clock drivers
* 80 fins each: 9 ps edges at tt into two slicers (11 fF), the 3.2 fF route and their own junctions
Nep3 ck0 cn vdd vdd pmos_lvt l=20n nfin=80 asej={80*jarea} adej={80*jarea} psej={80*jper} pdej={80*jper}
Nen3 ck0 cn vss vss nmos_lvt l=20n nfin=80 asej={80*jarea} adej={80*jarea} psej={80*jper} pdej={80*jper}
Nfp3 ck180 cp vdd vdd pmos_lvt l=20n nfin=80 asej={80*jarea} adej={80*jarea} psej={80*jper} pdej={80*jper}
Nfn3 ck180 cp vss vss nmos_lvt l=20n nfin=80 asej={80*jarea} adej={80*jarea} psej={80*jper} pdej={80*jper}

* deserializer clock drivers
* 96 fins each: the same edges as the slicer clocks into 10 fF and the 4 fF route
Ngp3 dck0 cn vdd vdd pmos_lvt l=20n nfin=96 asej={96*jarea} adej={96*jarea} psej={96*jper} pdej={96*jper}
Ngn3 dck0 cn vss vss nmos_lvt l=20n nfin=96 asej={96*jarea} adej={96*jarea} psej={96*jper} pdej={96*jper}
Nhp3 dck180 cp vdd vdd pmos_lvt l=20n nfin=96 asej={96*jarea} adej={96*jarea} psej={96*jper} pdej={96*jper}
Nhn3 dck180 cp vss vss nmos_lvt l=20n nfin=96 asej={96*jarea} adej={96*jarea} psej={96*jper} pdej={96*jper}

* wire loads
Cw_mid mid vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ap ap vss {wire_ff*1f*wire_scale*cap_scale}
Cw_an an vss {wire_ff*1f*wire_scale*cap_scale}
Cw_bp bp vss {wire_ff*1f*wire_scale*cap_scale}
Cw_bn bn vss {wire_ff*1f*wire_scale*cap_scale}
Cw_cp cp vss {wire_ff*1f*wire_scale*cap_scale}
Cw_cn cn vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ck0 ck0 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ck180 ck180 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_dck0 dck0 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_dck180 dck180 vss {wire_ff*1f*wire_scale*cap_scale}
.ends clock_buffer
