.subckt vga inp inn outp outn vcp vcn ibias vdd vss rg=11
* junction per fin: fin pitch 27 nm by contacted gate pitch 54 nm with both 54 nm walls, half of it on a
* diffusion shared in a stack (ASAP7 PDK Design Rule Manual, Sections 3.3 and 3.4)
* the kit's cards set no junction capacitance, so BSIM-CMG's defaults apply, about 0.05 fF a fin
* every diffusion here is contacted, since each pair drain also meets two quad sources
.param jarea=1.458e-15 jper=108n jarea_shared=0.729e-15 jper_shared=54n

* 2 fins: 10 uA a fin, tail mirrored at the same density
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea} psej={2*jper} pdej={2*jper}
* 185 fins: 1.57 mA at 0.15 V drain
Ntail tail ibias vss vss nmos_lvt l=20n nfin=185 asej={185*jarea} adej={185*jarea} psej={185*jper} pdej={185*jper}

* signal pair
* 200 fins: 4 uA a fin for gm/id near 14, gate 0.33 V leaves the tail 0.15 V
Nsp a inp tail vss nmos_lvt l=20n nfin=200 asej={200*jarea} adej={200*jarea} psej={200*jper} pdej={200*jper}
Nsn b inn tail vss nmos_lvt l=20n nfin=200 asej={200*jarea} adej={200*jarea} psej={200*jper} pdej={200*jper}

* gain-control quad
* no resistor in the quad sources: with rg*gm near 0.1 it would lower the bandwidth at every split (vga_split)
* 192 fins: 0.8 mA at 0.4 V gate-source when the split is complete
Nqa1 outn ga1 a vss nmos_lvt l=20n nfin=192 asej={192*jarea} adej={192*jarea} psej={192*jper} pdej={192*jper}
Nqa2 outp ga2 a vss nmos_lvt l=20n nfin=192 asej={192*jarea} adej={192*jarea} psej={192*jper} pdej={192*jper}
Nqb1 outp gb1 b vss nmos_lvt l=20n nfin=192 asej={192*jarea} adej={192*jarea} psej={192*jper} pdej={192*jper}
Nqb2 outn gb2 b vss nmos_lvt l=20n nfin=192 asej={192*jarea} adej={192*jarea} psej={192*jper} pdej={192*jper}
* estimated gate resistance, which the cards leave out: 16 fingers of 12 fins, gate contacted at one end,
* assuming 30 ohm a fin and 60 ohm a contact, (60 + 30*12/3)/16 = 11 ohm
Rga1 vcp ga1 {rg*res_scale}
Rga2 vcn ga2 {rg*res_scale}
Rgb1 vcp gb1 {rg*res_scale}
Rgb2 vcn gb2 {rg*res_scale}

* 190 ohm: 0.55 V output common mode at 0.79 mA a side
Rlp vdd outp {190*res_scale}
Rln vdd outn {190*res_scale}

Cw_tail tail vss {wire_ff*1f*wire_scale*cap_scale}
Cw_a a vss {wire_ff*1f*wire_scale*cap_scale}
Cw_b b vss {wire_ff*1f*wire_scale*cap_scale}
Cw_outp outp vss {wire_ff*1f*wire_scale*cap_scale}
Cw_outn outn vss {wire_ff*1f*wire_scale*cap_scale}
.ends vga
