.subckt clock_buffer ckp ckn ck0 ck180 dck0 dck180 vdd vss

* termination
* 50 ohm each side: 100 ohm differential to match the source
Rtp ckp mid {50*res_scale}
Rtn ckn mid {50*res_scale}
* 200 fF: common-mode return only, the centre tap is a virtual ground for the clock
Cmid mid vss {200f*cap_scale}

* ac coupling
* 500 fF: under 1 % of the swing is lost to the gate and miller load
Ccp ckp ap {500f*cap_scale}
Ccn ckn an {500f*cap_scale}

* self-biased input inverters
* 10 fins each: gain of about 5 at 7 GHz into the 20-fin stage
Nap1 bp ap vdd vdd pmos_lvt l=20n nfin=10
Nan1 bp ap vss vss nmos_lvt l=20n nfin=10
Nbp1 bn an vdd vdd pmos_lvt l=20n nfin=10
Nbn1 bn an vss vss nmos_lvt l=20n nfin=10
* 10 kohm: input corner near 300 MHz, so the bias follows the trip point through supply ripple
Rfp bp ap {10k*res_scale}
Rfn bn an {10k*res_scale}

* restoring stage
* 20 fins each: fan-out of about 4 into both drivers and the keepers
Ncp2 cp bp vdd vdd pmos_lvt l=20n nfin=20
Ncn2 cp bp vss vss nmos_lvt l=20n nfin=20
Ndp2 cn bn vdd vdd pmos_lvt l=20n nfin=20
Ndn2 cn bn vss vss nmos_lvt l=20n nfin=20

* phase keepers
* 4 fins each: a fifth of the restoring stage, so every edge overrides them
Nkp1 cn cp vdd vdd pmos_lvt l=20n nfin=4
Nkn1 cn cp vss vss nmos_lvt l=20n nfin=4
Nkp2 cp cn vdd vdd pmos_lvt l=20n nfin=4
Nkn2 cp cn vss vss nmos_lvt l=20n nfin=4

* slicer clock drivers
* 32 fins each: 9 ps edges into 8 fF
Nep3 ck0 cn vdd vdd pmos_lvt l=20n nfin=32
Nen3 ck0 cn vss vss nmos_lvt l=20n nfin=32
Nfp3 ck180 cp vdd vdd pmos_lvt l=20n nfin=32
Nfn3 ck180 cp vss vss nmos_lvt l=20n nfin=32

* deserializer clock drivers
* 40 fins each: same edges as the slicer clocks into 10 fF
Ngp3 dck0 cn vdd vdd pmos_lvt l=20n nfin=40
Ngn3 dck0 cn vss vss nmos_lvt l=20n nfin=40
Nhp3 dck180 cp vdd vdd pmos_lvt l=20n nfin=40
Nhn3 dck180 cp vss vss nmos_lvt l=20n nfin=40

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
