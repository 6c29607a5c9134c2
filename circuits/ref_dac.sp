.subckt ref_dac code0 code1 code2 code3 code4 code5 code6 code7 refp refn ibias vdd vss
* junction per fin: fin pitch 27 nm by contacted gate pitch 54 nm with both 54 nm walls, half of it on a
* diffusion shared in a stack (ASAP7 PDK Design Rule Manual, Sections 3.3 and 3.4)
* the kit's cards set no junction capacitance, so BSIM-CMG's defaults apply, about 0.05 fF a fin
.param jarea=1.458e-15 jper=108n jarea_shared=0.729e-15 jper_shared=54n

* bias
* 4000 fins, two high: 5 nA a fin, so a twenty-fin unit is one lsb
Nbiasup ibias ibias bstack vss nmos_lvt l=20n nfin=4000 asej={4000*jarea_shared} adej={4000*jarea} psej={4000*jper_shared} pdej={4000*jper}
Nbias bstack ibias vss vss nmos_lvt l=20n nfin=4000 asej={4000*jarea} adej={4000*jarea_shared} psej={4000*jper} pdej={4000*jper_shared}

* code inverters
* 1 fin: static levels only
Ninvn0 codeb0 code0 vss vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Ninvp0 codeb0 code0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Ninvn1 codeb1 code1 vss vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Ninvp1 codeb1 code1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Ninvn2 codeb2 code2 vss vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Ninvp2 codeb2 code2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Ninvn3 codeb3 code3 vss vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Ninvp3 codeb3 code3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Ninvn4 codeb4 code4 vss vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Ninvp4 codeb4 code4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Ninvn5 codeb5 code5 vss vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Ninvp5 codeb5 code5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Ninvn6 codeb6 code6 vss vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Ninvp6 codeb6 code6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Ninvn7 codeb7 code7 vss vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Ninvp7 codeb7 code7 vdd vdd pmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}

* current cells
* every cell is two devices high, as the bias is, to keep its current flat against its drain voltage
* twenty fins a unit: in weak inversion a unit's current moves by its threshold offset over n kT/q, 57 %
* for one fin at 20 mV, and the -1 to 0 carry sets 255 units against each other; twenty fins bring its sigma
* to 1.5 lsb at ss (30 seeds), as a stack of 20 one-fin devices did with 180 more devices
* the wide cells load each s node, so a code step settles with a time constant of about 1 ns, well inside
* the 8 words that the logic leaves out of its counts after a threshold change
* 20 fins: weight of bit 0
Ncellup0 s0 ibias c0 vss nmos_lvt l=20n nfin=20 asej={20*jarea_shared} adej={20*jarea} psej={20*jper_shared} pdej={20*jper}
Ncell0 c0 ibias vss vss nmos_lvt l=20n nfin=20 asej={20*jarea} adej={20*jarea_shared} psej={20*jper} pdej={20*jper_shared}
* 40 fins: weight of bit 1
Ncellup1 s1 ibias c1 vss nmos_lvt l=20n nfin=40 asej={40*jarea_shared} adej={40*jarea} psej={40*jper_shared} pdej={40*jper}
Ncell1 c1 ibias vss vss nmos_lvt l=20n nfin=40 asej={40*jarea} adej={40*jarea_shared} psej={40*jper} pdej={40*jper_shared}
* 80 fins: weight of bit 2
Ncellup2 s2 ibias c2 vss nmos_lvt l=20n nfin=80 asej={80*jarea_shared} adej={80*jarea} psej={80*jper_shared} pdej={80*jper}
Ncell2 c2 ibias vss vss nmos_lvt l=20n nfin=80 asej={80*jarea} adej={80*jarea_shared} psej={80*jper} pdej={80*jper_shared}
* 160 fins: weight of bit 3
Ncellup3 s3 ibias c3 vss nmos_lvt l=20n nfin=160 asej={160*jarea_shared} adej={160*jarea} psej={160*jper_shared} pdej={160*jper}
Ncell3 c3 ibias vss vss nmos_lvt l=20n nfin=160 asej={160*jarea} adej={160*jarea_shared} psej={160*jper} pdej={160*jper_shared}
* 320 fins: weight of bit 4
Ncellup4 s4 ibias c4 vss nmos_lvt l=20n nfin=320 asej={320*jarea_shared} adej={320*jarea} psej={320*jper_shared} pdej={320*jper}
Ncell4 c4 ibias vss vss nmos_lvt l=20n nfin=320 asej={320*jarea} adej={320*jarea_shared} psej={320*jper} pdej={320*jper_shared}
* 640 fins: weight of bit 5
Ncellup5 s5 ibias c5 vss nmos_lvt l=20n nfin=640 asej={640*jarea_shared} adej={640*jarea} psej={640*jper_shared} pdej={640*jper}
Ncell5 c5 ibias vss vss nmos_lvt l=20n nfin=640 asej={640*jarea} adej={640*jarea_shared} psej={640*jper} pdej={640*jper_shared}
* 1280 fins: weight of bit 6
Ncellup6 s6 ibias c6 vss nmos_lvt l=20n nfin=1280 asej={1280*jarea_shared} adej={1280*jarea} psej={1280*jper_shared} pdej={1280*jper}
Ncell6 c6 ibias vss vss nmos_lvt l=20n nfin=1280 asej={1280*jarea} adej={1280*jarea_shared} psej={1280*jper} pdej={1280*jper_shared}
* 2560 fins: weight of bit 7
Ncellup7 s7 ibias c7 vss nmos_lvt l=20n nfin=2560 asej={2560*jarea_shared} adej={2560*jarea} psej={2560*jper_shared} pdej={2560*jper}
Ncell7 c7 ibias vss vss nmos_lvt l=20n nfin=2560 asej={2560*jarea} adej={2560*jarea_shared} psej={2560*jper} pdej={2560*jper_shared}
* 20 fins: one unit always on refp cancels the half-lsb offset of offset binary
Ncellupfixed refp ibias cfixed vss nmos_lvt l=20n nfin=20 asej={20*jarea_shared} adej={20*jarea} psej={20*jper_shared} pdej={20*jper}
Ncellfixed cfixed ibias vss vss nmos_lvt l=20n nfin=20 asej={20*jarea} adej={20*jarea_shared} psej={20*jper} pdej={20*jper_shared}

* steering
* both gates of a pair swing rail to rail
* a hold gate at a fixed mid level leaked into the low output at ss and bent the ends by 3.5 lsb
* bit 7 steers the other way, which turns the two's complement code into offset binary
* 1 fin: switch for bit 0, size not critical in weak inversion
Nsteer0 refn code0 s0 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nhold0 refp codeb0 s0 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
* 1 fin: switch for bit 1, size not critical in weak inversion
Nsteer1 refn code1 s1 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nhold1 refp codeb1 s1 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
* 1 fin: switch for bit 2, size not critical in weak inversion
Nsteer2 refn code2 s2 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nhold2 refp codeb2 s2 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
* 2 fins: switch for bit 3, size not critical in weak inversion
Nsteer3 refn code3 s3 vss nmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea} psej={2*jper} pdej={2*jper}
Nhold3 refp codeb3 s3 vss nmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea} psej={2*jper} pdej={2*jper}
* 4 fins: switch for bit 4, size not critical in weak inversion
Nsteer4 refn code4 s4 vss nmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
Nhold4 refp codeb4 s4 vss nmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
* 8 fins: switch for bit 5, size not critical in weak inversion
Nsteer5 refn code5 s5 vss nmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea} psej={8*jper} pdej={8*jper}
Nhold5 refp codeb5 s5 vss nmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea} psej={8*jper} pdej={8*jper}
* 16 fins: switch for bit 6, size not critical in weak inversion
Nsteer6 refn code6 s6 vss nmos_lvt l=20n nfin=16 asej={16*jarea} adej={16*jarea} psej={16*jper} pdej={16*jper}
Nhold6 refp codeb6 s6 vss nmos_lvt l=20n nfin=16 asej={16*jarea} adej={16*jarea} psej={16*jper} pdej={16*jper}
* 32 fins: switch for bit 7, size not critical in weak inversion
Nsteer7 refp code7 s7 vss nmos_lvt l=20n nfin=32 asej={32*jarea} adej={32*jarea} psej={32*jper} pdej={32*jper}
Nhold7 refn codeb7 s7 vss nmos_lvt l=20n nfin=32 asej={32*jarea} adej={32*jarea} psej={32*jper} pdej={32*jper}

* loads
Rcommon vdd top {1k*res_scale}
Rrefp top refp {9.35k*res_scale}
Rrefn top refn {9.35k*res_scale}
* 20 fF: holds refp and refn against kickback from the ref pair
Crefp refp vss {20f*cap_scale}
Crefn refn vss {20f*cap_scale}

* wire loads
Cw_ibias ibias vss {wire_ff*1f*wire_scale*cap_scale}
Cw_bstack bstack vss {wire_ff*1f*wire_scale*cap_scale}
Cw_top top vss {wire_ff*1f*wire_scale*cap_scale}
Cw_refp refp vss {wire_ff*1f*wire_scale*cap_scale}
Cw_refn refn vss {wire_ff*1f*wire_scale*cap_scale}
Cw_codeb0 codeb0 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_codeb1 codeb1 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_codeb2 codeb2 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_codeb3 codeb3 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_codeb4 codeb4 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_codeb5 codeb5 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_codeb6 codeb6 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_codeb7 codeb7 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_s0 s0 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_s1 s1 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_s2 s2 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_s3 s3 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_s4 s4 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_s5 s5 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_s6 s6 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_s7 s7 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_c0 c0 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_c1 c1 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_c2 c2 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_c3 c3 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_c4 c4 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_c5 c5 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_c6 c6 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_c7 c7 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_cfixed cfixed vss {wire_ff*1f*wire_scale*cap_scale}

.ends ref_dac
