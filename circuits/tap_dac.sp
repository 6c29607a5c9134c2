* tap_dac: sign-magnitude current dac, one set of cells for each half
.subckt tap_dac code0 code1 code2 code3 code4 code5 ip_even in_even ip_odd in_odd ibias vdd vss
* junction per fin: fin pitch 27 nm by contacted gate pitch 54 nm with both 54 nm walls, half of it on a
* diffusion shared in a stack (ASAP7 PDK Design Rule Manual, Sections 3.3 and 3.4)
* the kit's cards set no junction capacitance, so BSIM-CMG's defaults apply, about 0.05 fF a fin
.param jarea=1.458e-15 jper=108n jarea_shared=0.729e-15 jper_shared=54n

* bias diode: 20 uA in 4 fins
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}

* sign inverter, code5 high selects the in outputs
Nsinv sgnb code5 vss vss nmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}
Nsinvp sgnb code5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*jarea} adej={1*jarea} psej={1*jper} pdej={1*jper}

* even half: binary cells of 2 to 32 fins at 5 uA per fin give a 10 uA lsb
Nc0e m0e ibias vss vss nmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea_shared} psej={2*jper} pdej={2*jper_shared}
Nc1e m1e ibias vss vss nmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea_shared} psej={4*jper} pdej={4*jper_shared}
Nc2e m2e ibias vss vss nmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea_shared} psej={8*jper} pdej={8*jper_shared}
Nc3e m3e ibias vss vss nmos_lvt l=20n nfin=16 asej={16*jarea} adej={16*jarea_shared} psej={16*jper} pdej={16*jper_shared}
Nc4e m4e ibias vss vss nmos_lvt l=20n nfin=32 asej={32*jarea} adej={32*jarea_shared} psej={32*jper} pdej={32*jper_shared}
* bit switches sized with their cells
Ns0e mage code0 m0e vss nmos_lvt l=20n nfin=2 asej={2*jarea_shared} adej={2*jarea} psej={2*jper_shared} pdej={2*jper}
Ns1e mage code1 m1e vss nmos_lvt l=20n nfin=4 asej={4*jarea_shared} adej={4*jarea} psej={4*jper_shared} pdej={4*jper}
Ns2e mage code2 m2e vss nmos_lvt l=20n nfin=8 asej={8*jarea_shared} adej={8*jarea} psej={8*jper_shared} pdej={8*jper}
Ns3e mage code3 m3e vss nmos_lvt l=20n nfin=16 asej={16*jarea_shared} adej={16*jarea} psej={16*jper_shared} pdej={16*jper}
Ns4e mage code4 m4e vss nmos_lvt l=20n nfin=32 asej={32*jarea_shared} adej={32*jarea} psej={32*jper_shared} pdej={32*jper}
* sign steering, sized with the largest cell
Nspe ip_even sgnb mage vss nmos_lvt l=20n nfin=32 asej={32*jarea} adej={32*jarea} psej={32*jper} pdej={32*jper}
Nsne in_even code5 mage vss nmos_lvt l=20n nfin=32 asej={32*jarea} adej={32*jarea} psej={32*jper} pdej={32*jper}

* odd half: binary cells of 2 to 32 fins at 5 uA per fin give a 10 uA lsb
Nc0o m0o ibias vss vss nmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea_shared} psej={2*jper} pdej={2*jper_shared}
Nc1o m1o ibias vss vss nmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea_shared} psej={4*jper} pdej={4*jper_shared}
Nc2o m2o ibias vss vss nmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea_shared} psej={8*jper} pdej={8*jper_shared}
Nc3o m3o ibias vss vss nmos_lvt l=20n nfin=16 asej={16*jarea} adej={16*jarea_shared} psej={16*jper} pdej={16*jper_shared}
Nc4o m4o ibias vss vss nmos_lvt l=20n nfin=32 asej={32*jarea} adej={32*jarea_shared} psej={32*jper} pdej={32*jper_shared}
* bit switches sized with their cells
Ns0o mago code0 m0o vss nmos_lvt l=20n nfin=2 asej={2*jarea_shared} adej={2*jarea} psej={2*jper_shared} pdej={2*jper}
Ns1o mago code1 m1o vss nmos_lvt l=20n nfin=4 asej={4*jarea_shared} adej={4*jarea} psej={4*jper_shared} pdej={4*jper}
Ns2o mago code2 m2o vss nmos_lvt l=20n nfin=8 asej={8*jarea_shared} adej={8*jarea} psej={8*jper_shared} pdej={8*jper}
Ns3o mago code3 m3o vss nmos_lvt l=20n nfin=16 asej={16*jarea_shared} adej={16*jarea} psej={16*jper_shared} pdej={16*jper}
Ns4o mago code4 m4o vss nmos_lvt l=20n nfin=32 asej={32*jarea_shared} adej={32*jarea} psej={32*jper_shared} pdej={32*jper}
* sign steering, sized with the largest cell
Nspo ip_odd sgnb mago vss nmos_lvt l=20n nfin=32 asej={32*jarea} adej={32*jarea} psej={32*jper} pdej={32*jper}
Nsno in_odd code5 mago vss nmos_lvt l=20n nfin=32 asej={32*jarea} adej={32*jarea} psej={32*jper} pdej={32*jper}

Cw_sgnb sgnb vss {wire_ff*1f*wire_scale*cap_scale}
Cw_mage mage vss {wire_ff*1f*wire_scale*cap_scale}
Cw_m0e m0e vss {wire_ff*1f*wire_scale*cap_scale}
Cw_m1e m1e vss {wire_ff*1f*wire_scale*cap_scale}
Cw_m2e m2e vss {wire_ff*1f*wire_scale*cap_scale}
Cw_m3e m3e vss {wire_ff*1f*wire_scale*cap_scale}
Cw_m4e m4e vss {wire_ff*1f*wire_scale*cap_scale}
Cw_mago mago vss {wire_ff*1f*wire_scale*cap_scale}
Cw_m0o m0o vss {wire_ff*1f*wire_scale*cap_scale}
Cw_m1o m1o vss {wire_ff*1f*wire_scale*cap_scale}
Cw_m2o m2o vss {wire_ff*1f*wire_scale*cap_scale}
Cw_m3o m3o vss {wire_ff*1f*wire_scale*cap_scale}
Cw_m4o m4o vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ip_even ip_even vss {wire_ff*1f*wire_scale*cap_scale}
Cw_in_even in_even vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ip_odd ip_odd vss {wire_ff*1f*wire_scale*cap_scale}
Cw_in_odd in_odd vss {wire_ff*1f*wire_scale*cap_scale}
.ends tap_dac
