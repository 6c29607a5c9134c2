.subckt ref_stack d g s vss nfin=1
* junction per fin as in ref_dac, with the inner diffusions shared
.param jarea=1.458e-15 jper=108n jarea_shared=0.729e-15 jper_shared=54n
Nstack0 n1 g s vss nmos_lvt l=20n nfin={nfin} asej={nfin*jarea} adej={nfin*jarea_shared} psej={nfin*jper} pdej={nfin*jper_shared}
Nstack1 n2 g n1 vss nmos_lvt l=20n nfin={nfin} asej={nfin*jarea_shared} adej={nfin*jarea_shared} psej={nfin*jper_shared} pdej={nfin*jper_shared}
Nstack2 n3 g n2 vss nmos_lvt l=20n nfin={nfin} asej={nfin*jarea_shared} adej={nfin*jarea_shared} psej={nfin*jper_shared} pdej={nfin*jper_shared}
Nstack3 n4 g n3 vss nmos_lvt l=20n nfin={nfin} asej={nfin*jarea_shared} adej={nfin*jarea_shared} psej={nfin*jper_shared} pdej={nfin*jper_shared}
Nstack4 n5 g n4 vss nmos_lvt l=20n nfin={nfin} asej={nfin*jarea_shared} adej={nfin*jarea_shared} psej={nfin*jper_shared} pdej={nfin*jper_shared}
Nstack5 n6 g n5 vss nmos_lvt l=20n nfin={nfin} asej={nfin*jarea_shared} adej={nfin*jarea_shared} psej={nfin*jper_shared} pdej={nfin*jper_shared}
Nstack6 n7 g n6 vss nmos_lvt l=20n nfin={nfin} asej={nfin*jarea_shared} adej={nfin*jarea_shared} psej={nfin*jper_shared} pdej={nfin*jper_shared}
Nstack7 n8 g n7 vss nmos_lvt l=20n nfin={nfin} asej={nfin*jarea_shared} adej={nfin*jarea_shared} psej={nfin*jper_shared} pdej={nfin*jper_shared}
Nstack8 n9 g n8 vss nmos_lvt l=20n nfin={nfin} asej={nfin*jarea_shared} adej={nfin*jarea_shared} psej={nfin*jper_shared} pdej={nfin*jper_shared}
Nstack9 n10 g n9 vss nmos_lvt l=20n nfin={nfin} asej={nfin*jarea_shared} adej={nfin*jarea_shared} psej={nfin*jper_shared} pdej={nfin*jper_shared}
Nstack10 n11 g n10 vss nmos_lvt l=20n nfin={nfin} asej={nfin*jarea_shared} adej={nfin*jarea_shared} psej={nfin*jper_shared} pdej={nfin*jper_shared}
Nstack11 n12 g n11 vss nmos_lvt l=20n nfin={nfin} asej={nfin*jarea_shared} adej={nfin*jarea_shared} psej={nfin*jper_shared} pdej={nfin*jper_shared}
Nstack12 n13 g n12 vss nmos_lvt l=20n nfin={nfin} asej={nfin*jarea_shared} adej={nfin*jarea_shared} psej={nfin*jper_shared} pdej={nfin*jper_shared}
Nstack13 n14 g n13 vss nmos_lvt l=20n nfin={nfin} asej={nfin*jarea_shared} adej={nfin*jarea_shared} psej={nfin*jper_shared} pdej={nfin*jper_shared}
Nstack14 n15 g n14 vss nmos_lvt l=20n nfin={nfin} asej={nfin*jarea_shared} adej={nfin*jarea_shared} psej={nfin*jper_shared} pdej={nfin*jper_shared}
Nstack15 n16 g n15 vss nmos_lvt l=20n nfin={nfin} asej={nfin*jarea_shared} adej={nfin*jarea_shared} psej={nfin*jper_shared} pdej={nfin*jper_shared}
Nstack16 n17 g n16 vss nmos_lvt l=20n nfin={nfin} asej={nfin*jarea_shared} adej={nfin*jarea_shared} psej={nfin*jper_shared} pdej={nfin*jper_shared}
Nstack17 n18 g n17 vss nmos_lvt l=20n nfin={nfin} asej={nfin*jarea_shared} adej={nfin*jarea_shared} psej={nfin*jper_shared} pdej={nfin*jper_shared}
Nstack18 n19 g n18 vss nmos_lvt l=20n nfin={nfin} asej={nfin*jarea_shared} adej={nfin*jarea_shared} psej={nfin*jper_shared} pdej={nfin*jper_shared}
Nstack19 d g n19 vss nmos_lvt l=20n nfin={nfin} asej={nfin*jarea_shared} adej={nfin*jarea} psej={nfin*jper_shared} pdej={nfin*jper}
Cw_n1 n1 vss {wire_ff*1f*wire_scale*cap_scale}
.ends ref_stack

.subckt ref_dac code0 code1 code2 code3 code4 code5 code6 code7 refp refn ibias vdd vss
* junction per fin: fin pitch 27 nm by contacted gate pitch 54 nm with both 54 nm walls, half of it on a
* diffusion shared in a stack (ASAP7 PDK Design Rule Manual, Sections 3.3 and 3.4)
* the kit's cards set no junction capacitance, so BSIM-CMG's defaults apply, about 0.05 fF a fin
.param jarea=1.458e-15 jper=108n jarea_shared=0.729e-15 jper_shared=54n

* bias
* 20 high with tied gates, as every cell is
* 180 fins: the bias block delivers about 20.5 uA into this stack, so a unit carries about 0.114 uA,
* 2.1 mV a code differential
Xbias ibias ibias vss vss ref_stack nfin=180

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
* every cell is 20 devices high with tied gates, one fin a unit, because a unit in weak inversion
* moves by its threshold offset over n kT/q (57 % for one fin), and a stack that averages 20 draws at a
* lower gm/I brings the -1 to 0 carry to about 1.5 lsb of sigma
* 1 fin: weight of bit 0
Xcell0 s0 ibias vss vss ref_stack nfin=1
* 2 fins: weight of bit 1
Xcell1 s1 ibias vss vss ref_stack nfin=2
* 4 fins: weight of bit 2
Xcell2 s2 ibias vss vss ref_stack nfin=4
* 8 fins: weight of bit 3
Xcell3 s3 ibias vss vss ref_stack nfin=8
* 16 fins: weight of bit 4
Xcell4 s4 ibias vss vss ref_stack nfin=16
* 32 fins: weight of bit 5
Xcell5 s5 ibias vss vss ref_stack nfin=32
* 64 fins: weight of bit 6
Xcell6 s6 ibias vss vss ref_stack nfin=64
* 128 fins: weight of bit 7
Xcell7 s7 ibias vss vss ref_stack nfin=128
* 1 fin: one unit always on refp cancels the half-lsb offset of offset binary
Xcellfixed refp ibias vss vss ref_stack nfin=1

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

.ends ref_dac
