.subckt ref_dac code0 code1 code2 code3 code4 code5 code6 code7 refp refn ibias vdd vss
* junction per fin: fin pitch 27 nm by contacted gate pitch 54 nm with both 54 nm walls, half of it on a
* diffusion shared in a stack (ASAP7 PDK Design Rule Manual, Sections 3.3 and 3.4)
* the kit's cards set no junction capacitance, so BSIM-CMG's defaults apply, about 0.05 fF a fin
.param jarea=1.458e-15 jper=108n jarea_shared=0.729e-15 jper_shared=54n

* bias
* the bias current enters at the cascode gates and drops through Rcasc and Ncd to the cell gates, so the
* cascodes sit about 0.1 V above the cells' drains at every corner
* 1 pF with Rcasc filters the bias current's supply ripple; the cascodes draw no current from it
Cfilt ibias vss {1p*cap_scale}
Rcasc ibias cd {2k*res_scale}
* 20 fins: 1 uA a fin, about 20 times the cascodes' density
Ncd cd ibias bgate vss nmos_lvt l=20n nfin=20 asej={20*jarea} adej={20*jarea} psej={20*jper} pdej={20*jper}
* 3100 fins, two high: 6.45 nA a fin, for about 2.3 mV a code at refp-refn at tt with the cells' drains held
Nbiasup bgate bgate bstack vss nmos_lvt l=20n nfin=3100 asej={3100*jarea_shared} adej={3100*jarea} psej={3100*jper_shared} pdej={3100*jper}
Nbias bstack bgate vss vss nmos_lvt l=20n nfin=3100 asej={3100*jarea} adej={3100*jarea_shared} psej={3100*jper} pdej={3100*jper_shared}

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
* a two-high cascode on ibias holds each cell's drain (t) while the switch source (s) follows the supply;
* without it the cells' drain capacitance was charged through the switches by the ripple on the code levels
* and the loads, which moved the error thresholds by 7 lsb at 30 mVpp
* cascodes of 1 to 16 fins keep the capacitance on the s nodes small
* every cascode runs at about 8 units a fin: bits 0 to 2 and the fixed unit use taller one-fin stacks, because
* a cascode at lower density lifts its cells' drains and, at ss, set the -1 to 0 carry 0.9 lsb short
* 20 fins: weight of bit 0
Ncascup0 s0 ibias u0 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea} psej={1*jper_shared} pdej={1*jper}
Ncasc0_1 u0 ibias u0_1 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncasc0_2 u0_1 ibias u0_2 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncasc0_3 u0_2 ibias u0_3 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncasc0_4 u0_3 ibias u0_4 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncasc0_5 u0_4 ibias u0_5 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncasc0_6 u0_5 ibias u0_6 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncasc0_7 u0_6 ibias u0_7 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncasc0_8 u0_7 ibias u0_8 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncasc0_9 u0_8 ibias u0_9 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncasc0_10 u0_9 ibias u0_10 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncasc0_11 u0_10 ibias u0_11 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncasc0_12 u0_11 ibias u0_12 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncasc0_13 u0_12 ibias u0_13 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncasc0_14 u0_13 ibias u0_14 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncasc0_15 u0_14 ibias t0 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea_shared} psej={1*jper} pdej={1*jper_shared}
Ncellup0 t0 bgate c0 vss nmos_lvt l=20n nfin=20 asej={20*jarea_shared} adej={20*jarea} psej={20*jper_shared} pdej={20*jper}
Ncell0 c0 bgate vss vss nmos_lvt l=20n nfin=20 asej={20*jarea} adej={20*jarea_shared} psej={20*jper} pdej={20*jper_shared}
* 40 fins: weight of bit 1
Ncascup1 s1 ibias u1 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea} psej={1*jper_shared} pdej={1*jper}
Ncasc1_1 u1 ibias u1_1 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncasc1_2 u1_1 ibias u1_2 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncasc1_3 u1_2 ibias u1_3 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncasc1_4 u1_3 ibias u1_4 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncasc1_5 u1_4 ibias u1_5 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncasc1_6 u1_5 ibias u1_6 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncasc1_7 u1_6 ibias t1 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea_shared} psej={1*jper} pdej={1*jper_shared}
Ncellup1 t1 bgate c1 vss nmos_lvt l=20n nfin=40 asej={40*jarea_shared} adej={40*jarea} psej={40*jper_shared} pdej={40*jper}
Ncell1 c1 bgate vss vss nmos_lvt l=20n nfin=40 asej={40*jarea} adej={40*jarea_shared} psej={40*jper} pdej={40*jper_shared}
* 80 fins: weight of bit 2
Ncascup2 s2 ibias u2 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea} psej={1*jper_shared} pdej={1*jper}
Ncasc2_1 u2 ibias u2_1 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncasc2_2 u2_1 ibias u2_2 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncasc2_3 u2_2 ibias t2 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea_shared} psej={1*jper} pdej={1*jper_shared}
Ncellup2 t2 bgate c2 vss nmos_lvt l=20n nfin=80 asej={80*jarea_shared} adej={80*jarea} psej={80*jper_shared} pdej={80*jper}
Ncell2 c2 bgate vss vss nmos_lvt l=20n nfin=80 asej={80*jarea} adej={80*jarea_shared} psej={80*jper} pdej={80*jper_shared}
* 160 fins: weight of bit 3
Ncascup3 s3 ibias u3 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea} psej={1*jper_shared} pdej={1*jper}
Ncasc3 u3 ibias t3 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea_shared} psej={1*jper} pdej={1*jper_shared}
Ncellup3 t3 bgate c3 vss nmos_lvt l=20n nfin=160 asej={160*jarea_shared} adej={160*jarea} psej={160*jper_shared} pdej={160*jper}
Ncell3 c3 bgate vss vss nmos_lvt l=20n nfin=160 asej={160*jarea} adej={160*jarea_shared} psej={160*jper} pdej={160*jper_shared}
* 320 fins: weight of bit 4
Ncascup4 s4 ibias u4 vss nmos_lvt l=20n nfin=2 asej={2*jarea_shared} adej={2*jarea} psej={2*jper_shared} pdej={2*jper}
Ncasc4 u4 ibias t4 vss nmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea_shared} psej={2*jper} pdej={2*jper_shared}
Ncellup4 t4 bgate c4 vss nmos_lvt l=20n nfin=320 asej={320*jarea_shared} adej={320*jarea} psej={320*jper_shared} pdej={320*jper}
Ncell4 c4 bgate vss vss nmos_lvt l=20n nfin=320 asej={320*jarea} adej={320*jarea_shared} psej={320*jper} pdej={320*jper_shared}
* 640 fins: weight of bit 5
Ncascup5 s5 ibias u5 vss nmos_lvt l=20n nfin=4 asej={4*jarea_shared} adej={4*jarea} psej={4*jper_shared} pdej={4*jper}
Ncasc5 u5 ibias t5 vss nmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea_shared} psej={4*jper} pdej={4*jper_shared}
Ncellup5 t5 bgate c5 vss nmos_lvt l=20n nfin=640 asej={640*jarea_shared} adej={640*jarea} psej={640*jper_shared} pdej={640*jper}
Ncell5 c5 bgate vss vss nmos_lvt l=20n nfin=640 asej={640*jarea} adej={640*jarea_shared} psej={640*jper} pdej={640*jper_shared}
* 1280 fins: weight of bit 6
Ncascup6 s6 ibias u6 vss nmos_lvt l=20n nfin=8 asej={8*jarea_shared} adej={8*jarea} psej={8*jper_shared} pdej={8*jper}
Ncasc6 u6 ibias t6 vss nmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea_shared} psej={8*jper} pdej={8*jper_shared}
Ncellup6 t6 bgate c6 vss nmos_lvt l=20n nfin=1280 asej={1280*jarea_shared} adej={1280*jarea} psej={1280*jper_shared} pdej={1280*jper}
Ncell6 c6 bgate vss vss nmos_lvt l=20n nfin=1280 asej={1280*jarea} adej={1280*jarea_shared} psej={1280*jper} pdej={1280*jper_shared}
* 2560 fins: weight of bit 7
Ncascup7 s7 ibias u7 vss nmos_lvt l=20n nfin=16 asej={16*jarea_shared} adej={16*jarea} psej={16*jper_shared} pdej={16*jper}
Ncasc7 u7 ibias t7 vss nmos_lvt l=20n nfin=16 asej={16*jarea} adej={16*jarea_shared} psej={16*jper} pdej={16*jper_shared}
Ncellup7 t7 bgate c7 vss nmos_lvt l=20n nfin=2560 asej={2560*jarea_shared} adej={2560*jarea} psej={2560*jper_shared} pdej={2560*jper}
Ncell7 c7 bgate vss vss nmos_lvt l=20n nfin=2560 asej={2560*jarea} adej={2560*jarea_shared} psej={2560*jper} pdej={2560*jper_shared}
* 20 fins: one unit always on refp cancels the half-lsb offset of offset binary
Ncascupfixed refp ibias ufixed vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea} psej={1*jper_shared} pdej={1*jper}
Ncascfixed_1 ufixed ibias ufixed_1 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncascfixed_2 ufixed_1 ibias ufixed_2 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncascfixed_3 ufixed_2 ibias ufixed_3 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncascfixed_4 ufixed_3 ibias ufixed_4 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncascfixed_5 ufixed_4 ibias ufixed_5 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncascfixed_6 ufixed_5 ibias ufixed_6 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncascfixed_7 ufixed_6 ibias ufixed_7 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncascfixed_8 ufixed_7 ibias ufixed_8 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncascfixed_9 ufixed_8 ibias ufixed_9 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncascfixed_10 ufixed_9 ibias ufixed_10 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncascfixed_11 ufixed_10 ibias ufixed_11 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncascfixed_12 ufixed_11 ibias ufixed_12 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncascfixed_13 ufixed_12 ibias ufixed_13 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncascfixed_14 ufixed_13 ibias ufixed_14 vss nmos_lvt l=20n nfin=1 asej={1*jarea_shared} adej={1*jarea_shared} psej={1*jper_shared} pdej={1*jper_shared}
Ncascfixed_15 ufixed_14 ibias tfixed vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea_shared} psej={1*jper} pdej={1*jper_shared}
Ncellupfixed tfixed bgate cfixed vss nmos_lvt l=20n nfin=20 asej={20*jarea_shared} adej={20*jarea} psej={20*jper_shared} pdej={20*jper}
Ncellfixed cfixed bgate vss vss nmos_lvt l=20n nfin=20 asej={20*jarea} adej={20*jarea_shared} psej={20*jper} pdej={20*jper_shared}

* steering
* both gates of a pair swing rail to rail
* a hold gate at a fixed mid level leaked into the low output at ss and bent the ends by 3.5 lsb
* bit 7 steers the other way, which turns the two's complement code into offset binary
* 1 to 8 fins, up to 2 uA a fin: small s nodes for the supply rejection, and dense enough to stay saturated
* as the loads follow the supply
Nsteer0 refn code0 s0 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nhold0 refp codeb0 s0 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nsteer1 refn code1 s1 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nhold1 refp codeb1 s1 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nsteer2 refn code2 s2 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nhold2 refp codeb2 s2 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nsteer3 refn code3 s3 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nhold3 refp codeb3 s3 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nsteer4 refn code4 s4 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nhold4 refp codeb4 s4 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nsteer5 refn code5 s5 vss nmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea} psej={2*jper} pdej={2*jper}
Nhold5 refp codeb5 s5 vss nmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea} psej={2*jper} pdej={2*jper}
Nsteer6 refn code6 s6 vss nmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
Nhold6 refp codeb6 s6 vss nmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
Nsteer7 refp code7 s7 vss nmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea} psej={8*jper} pdej={8*jper}
Nhold7 refn codeb7 s7 vss nmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea} psej={8*jper} pdej={8*jper}

* loads
Rcommon vdd top {1k*res_scale}
Rrefp top refp {9.35k*res_scale}
Rrefn top refn {9.35k*res_scale}
* 20 fF: holds refp and refn against kickback from the ref pair
Crefp refp vss {20f*cap_scale}
Crefn refn vss {20f*cap_scale}

* wire loads
Cw_ibias ibias vss {wire_ff*1f*wire_scale*cap_scale}
Cw_cd cd vss {wire_ff*1f*wire_scale*cap_scale}
Cw_bgate bgate vss {wire_ff*1f*wire_scale*cap_scale}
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
Cw_u0 u0 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u1 u1 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u2 u2 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u3 u3 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u4 u4 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u5 u5 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u6 u6 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u7 u7 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_t0 t0 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_t1 t1 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_t2 t2 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_t3 t3 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_t4 t4 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_t5 t5 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_t6 t6 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_t7 t7 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_c0 c0 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_c1 c1 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_c2 c2 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_c3 c3 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_c4 c4 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_c5 c5 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_c6 c6 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_c7 c7 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u0_1 u0_1 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u0_2 u0_2 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u0_3 u0_3 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u0_4 u0_4 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u0_5 u0_5 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u0_6 u0_6 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u0_7 u0_7 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u0_8 u0_8 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u0_9 u0_9 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u0_10 u0_10 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u0_11 u0_11 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u0_12 u0_12 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u0_13 u0_13 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u0_14 u0_14 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u1_1 u1_1 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u1_2 u1_2 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u1_3 u1_3 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u1_4 u1_4 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u1_5 u1_5 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u1_6 u1_6 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u2_1 u2_1 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_u2_2 u2_2 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ufixed_1 ufixed_1 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ufixed_2 ufixed_2 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ufixed_3 ufixed_3 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ufixed_4 ufixed_4 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ufixed_5 ufixed_5 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ufixed_6 ufixed_6 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ufixed_7 ufixed_7 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ufixed_8 ufixed_8 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ufixed_9 ufixed_9 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ufixed_10 ufixed_10 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ufixed_11 ufixed_11 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ufixed_12 ufixed_12 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ufixed_13 ufixed_13 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ufixed_14 ufixed_14 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ufixed ufixed vss {wire_ff*1f*wire_scale*cap_scale}
Cw_tfixed tfixed vss {wire_ff*1f*wire_scale*cap_scale}
Cw_cfixed cfixed vss {wire_ff*1f*wire_scale*cap_scale}

.ends ref_dac
