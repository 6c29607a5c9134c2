.subckt vga_dac gain0 gain1 gain2 gain3 gain4 gain5 vcp vcn ibias vdd vss
* 64 fins: 0.31 uA a fin sets the unit step
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=64

* quad replica
* 10.2k: about 4 uA of replica current at tt
Rrep vdd top {10.2k*res_scale}
* 1 fin: the fully switched quad device at 1/192 scale
Nrep top top rs vss nmos_lvt l=20n nfin=1
* 10.7k: 56 ohm scaled by 192
Rre rs ra {10.7k*res_scale}
* 1 fin: about 0.31 V at 4 uA, the drain level the signal pair needs
Nva ra ra vss vss nmos_lvt l=20n nfin=1

* common mode sinks
* 2 fins: twice the replica current through half of rrep puts the top code's vcp at the replica level
Ncmp vcp ra vss vss nmos_lvt l=20n nfin=2
Ncmn vcn ra vss vss nmos_lvt l=20n nfin=2
* 5.1k: 126 units give 0.2 V between vcp and vcn at the top code
Rcp vdd vcp {5.1k*res_scale}
Rcn vdd vcn {5.1k*res_scale}

* balance sink
* 63 units on vcn so that code 0 matches the 63 steered units on vcp
Nfix vcn ibias vss vss nmos_lvt l=20n nfin=63

* steered units
* binary fins from 1 to 32 units, switches sized to drop little at 0.3 uA a fin
Nu0 s0 ibias vss vss nmos_lvt l=20n nfin=1
Nu1 s1 ibias vss vss nmos_lvt l=20n nfin=2
Nu2 s2 ibias vss vss nmos_lvt l=20n nfin=4
Nu3 s3 ibias vss vss nmos_lvt l=20n nfin=8
Nu4 s4 ibias vss vss nmos_lvt l=20n nfin=16
Nu5 s5 ibias vss vss nmos_lvt l=20n nfin=32
Nn0 vcn gain0 s0 vss nmos_lvt l=20n nfin=1
Nn1 vcn gain1 s1 vss nmos_lvt l=20n nfin=1
Nn2 vcn gain2 s2 vss nmos_lvt l=20n nfin=1
Nn3 vcn gain3 s3 vss nmos_lvt l=20n nfin=1
Nn4 vcn gain4 s4 vss nmos_lvt l=20n nfin=2
Nn5 vcn gain5 s5 vss nmos_lvt l=20n nfin=4
Np0 vcp gainb0 s0 vss nmos_lvt l=20n nfin=1
Np1 vcp gainb1 s1 vss nmos_lvt l=20n nfin=1
Np2 vcp gainb2 s2 vss nmos_lvt l=20n nfin=1
Np3 vcp gainb3 s3 vss nmos_lvt l=20n nfin=1
Np4 vcp gainb4 s4 vss nmos_lvt l=20n nfin=2
Np5 vcp gainb5 s5 vss nmos_lvt l=20n nfin=4

* code inverters
* 1 fin each: static code levels only
Nni0 gainb0 gain0 vss vss nmos_lvt l=20n nfin=1
Npi0 gainb0 gain0 vdd vdd pmos_lvt l=20n nfin=1
Nni1 gainb1 gain1 vss vss nmos_lvt l=20n nfin=1
Npi1 gainb1 gain1 vdd vdd pmos_lvt l=20n nfin=1
Nni2 gainb2 gain2 vss vss nmos_lvt l=20n nfin=1
Npi2 gainb2 gain2 vdd vdd pmos_lvt l=20n nfin=1
Nni3 gainb3 gain3 vss vss nmos_lvt l=20n nfin=1
Npi3 gainb3 gain3 vdd vdd pmos_lvt l=20n nfin=1
Nni4 gainb4 gain4 vss vss nmos_lvt l=20n nfin=1
Npi4 gainb4 gain4 vdd vdd pmos_lvt l=20n nfin=1
Nni5 gainb5 gain5 vss vss nmos_lvt l=20n nfin=1
Npi5 gainb5 gain5 vdd vdd pmos_lvt l=20n nfin=1

Cw_top top vss {wire_ff*1f*wire_scale*cap_scale}
Cw_rs rs vss {wire_ff*1f*wire_scale*cap_scale}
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
