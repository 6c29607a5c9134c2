.subckt vga inp inn outp outn vcp vcn ibias vdd vss
* 2 fins: 10 uA a fin, tail mirrored at the same density
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=2
* 185 fins: 1.57 mA at 0.15 V drain
Ntail tail ibias vss vss nmos_lvt l=20n nfin=185

* signal pair
* 200 fins: 4 uA a fin for gm/id near 14, gate 0.33 V leaves the tail 0.15 V
Nsp a inp tail vss nmos_lvt l=20n nfin=200
Nsn b inn tail vss nmos_lvt l=20n nfin=200

* gain-control quad
* 192 fins: 0.8 mA at 0.4 V gate-source when the split is complete
Nqa1 outn vcp sa1 vss nmos_lvt l=20n nfin=192
Nqa2 outp vcn sa2 vss nmos_lvt l=20n nfin=192
Nqb1 outp vcp sb1 vss nmos_lvt l=20n nfin=192
Nqb2 outn vcn sb2 vss nmos_lvt l=20n nfin=192
* 56 ohm: 55 mV at ss with the whole side current in one resistor
Rea1 a sa1 {56*res_scale}
Rea2 a sa2 {56*res_scale}
Reb1 b sb1 {56*res_scale}
Reb2 b sb2 {56*res_scale}

* 190 ohm: 0.55 V output common mode at 0.79 mA a side
Rlp vdd outp {190*res_scale}
Rln vdd outn {190*res_scale}

Cw_tail tail vss {wire_ff*1f*wire_scale*cap_scale}
Cw_a a vss {wire_ff*1f*wire_scale*cap_scale}
Cw_b b vss {wire_ff*1f*wire_scale*cap_scale}
Cw_sa1 sa1 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_sa2 sa2 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_sb1 sb1 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_sb2 sb2 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_outp outp vss {wire_ff*1f*wire_scale*cap_scale}
Cw_outn outn vss {wire_ff*1f*wire_scale*cap_scale}
.ends vga
