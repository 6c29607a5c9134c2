.subckt vga inp inn outp outn vcp vcn ibias vdd vss rg=11
* junction per fin: fin pitch 27 nm by contacted gate pitch 54 nm with both 54 nm walls, half of it on a
* diffusion shared in a stack (ASAP7 PDK Design Rule Manual, Sections 3.3 and 3.4)
* the kit's cards set no junction capacitance, so BSIM-CMG's defaults apply, about 0.05 fF a fin
* every diffusion here is contacted, since each pair drain also meets two quad sources
.param jarea=1.458e-15 jper=108n jarea_shared=0.729e-15 jper_shared=54n

* 16 fins: 1.25 uA a fin, mirrored to the tail at the same density
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=16 asej={16*jarea} adej={16*jarea} psej={16*jper} pdej={16*jper}
* 1040 fins: 1.3 mA from 20 uA. The low density holds the saturation voltage to 0.10 V, because the ctle's
* output level leaves the tail only 0.12 V of drain at ss and 0.650 V with the input peak
Ntail tail ibias vss vss nmos_lvt l=20n nfin=1040 asej={1040*jarea} adej={1040*jarea} psej={1040*jper} pdej={1040*jper}

* signal pair
* 200 fins: 3.2 uA a fin, gm/id near 17. A wider pair would leave the tail more drain voltage, but at
* 400 fins the 50 mV input peak compresses the gain by 1.3 dB at ss and 0.650 V
Nsp a inp tail vss nmos_lvt l=20n nfin=200 asej={200*jarea} adej={200*jarea} psej={200*jper} pdej={200*jper}
Nsn b inn tail vss nmos_lvt l=20n nfin=200 asej={200*jarea} adej={200*jarea} psej={200*jper} pdej={200*jper}

* gain-control quad
* no resistor in the quad sources: with rg*gm near 0.1 it would lower the bandwidth at every split (vga_split)
* 192 fins: 0.64 mA at 0.31 V gate-source when the split is complete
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

* 190 ohm: 0.58 V output common mode at 0.64 mA a side, a 0.13 V drop at ss
Rlp vdd outp {190*res_scale}
Rln vdd outn {190*res_scale}

Cw_tail tail vss {wire_ff*1f*wire_scale*cap_scale}
Cw_a a vss {wire_ff*1f*wire_scale*cap_scale}
Cw_b b vss {wire_ff*1f*wire_scale*cap_scale}
Cw_outp outp vss {wire_ff*1f*wire_scale*cap_scale}
Cw_outn outn vss {wire_ff*1f*wire_scale*cap_scale}
.ends vga
