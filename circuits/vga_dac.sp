.subckt vga_dac gain0 gain1 gain2 gain3 gain4 gain5 vcp vcn ibias vdd vss
* junction per fin: fin pitch 27 nm by contacted gate pitch 54 nm with both 54 nm walls, half of it on a
* diffusion shared in a stack (ASAP7 PDK Design Rule Manual, Sections 3.3 and 3.4)
* the kit's cards set no junction capacitance, so BSIM-CMG's defaults apply, about 0.05 fF a fin
.param jarea=1.458e-15 jper=108n jarea_shared=0.729e-15 jper_shared=54n

* 64 fins: 0.31 uA a fin sets the unit step
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=64 asej={64*jarea} adej={64*jarea} psej={64*jper} pdej={64*jper}

* quad replica
* 10.2k: 2.9 uA of replica current at ss and 0.650 V, the quad's current a fin there when its split is
* complete (4.3 uA against 3.3 uA at tt)
Rrep vdd top {10.2k*res_scale}
* 1 fin: the fully switched quad device at 1/192 scale
Nrep top top ra vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
* 1 fin: about 0.31 V at 2.9 uA, the drain level the signal pair needs
Nva ra ra vss vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}

* common mode sinks
* 2 fins: twice the replica current through half of rrep puts the top code's vcp at the replica level
Ncmp vcp ra vss vss nmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea} psej={2*jper} pdej={2*jper}
Ncmn vcn ra vss vss nmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea} psej={2*jper} pdej={2*jper}
* 5.1k: 126 units give 0.2 V between vcp and vcn at the top code
Rcp vdd vcp {5.1k*res_scale}
Rcn vdd vcn {5.1k*res_scale}

* balance sink
* 63 units on vcn so that code 0 matches the 63 steered units on vcp
Nfix vcn ibias vss vss nmos_lvt l=20n nfin=63 asej={63*jarea} adej={63*jarea} psej={63*jper} pdej={63*jper}

* steered units
* binary fins from 1 to 32 units, switches sized to drop little at 0.3 uA a fin
Nu0 s0 ibias vss vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nu1 s1 ibias vss vss nmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea} psej={2*jper} pdej={2*jper}
Nu2 s2 ibias vss vss nmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
Nu3 s3 ibias vss vss nmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea} psej={8*jper} pdej={8*jper}
Nu4 s4 ibias vss vss nmos_lvt l=20n nfin=16 asej={16*jarea} adej={16*jarea} psej={16*jper} pdej={16*jper}
Nu5 s5 ibias vss vss nmos_lvt l=20n nfin=32 asej={32*jarea} adej={32*jarea} psej={32*jper} pdej={32*jper}
Nn0 vcn gain0 s0 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nn1 vcn gain1 s1 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nn2 vcn gain2 s2 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nn3 vcn gain3 s3 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nn4 vcn gain4 s4 vss nmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea} psej={2*jper} pdej={2*jper}
Nn5 vcn gain5 s5 vss nmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
Np0 vcp gainb0 s0 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Np1 vcp gainb1 s1 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Np2 vcp gainb2 s2 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Np3 vcp gainb3 s3 vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Np4 vcp gainb4 s4 vss nmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea} psej={2*jper} pdej={2*jper}
Np5 vcp gainb5 s5 vss nmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}

* code inverters
* 1 fin each: static code levels only
Nni0 gainb0 gain0 vss vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Npi0 gainb0 gain0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nni1 gainb1 gain1 vss vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Npi1 gainb1 gain1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nni2 gainb2 gain2 vss vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Npi2 gainb2 gain2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nni3 gainb3 gain3 vss vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Npi3 gainb3 gain3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nni4 gainb4 gain4 vss vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Npi4 gainb4 gain4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nni5 gainb5 gain5 vss vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Npi5 gainb5 gain5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}

Cw_top top vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ra ra vss {wire_ff*1f*wire_scale*cap_scale}
Cw_vcp vcp vss {wire_ff*1f*wire_scale*cap_scale}
Cw_vcn vcn vss {wire_ff*1f*wire_scale*cap_scale}
Cw_s0 s0 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_s1 s1 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_s2 s2 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_s3 s3 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_s4 s4 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_s5 s5 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_gainb0 gainb0 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_gainb1 gainb1 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_gainb2 gainb2 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_gainb3 gainb3 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_gainb4 gainb4 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_gainb5 gainb5 vss {wire_ff*1f*wire_scale*cap_scale}
.ends vga_dac
