* tap_dac: sign-magnitude current dac, one set of cells for each half
.subckt tap_dac code0 code1 code2 code3 code4 code5 ip_even in_even ip_odd in_odd ibias vdd vss

* bias diode: 20 uA in 4 fins
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=4

* sign inverter, code5 high selects the in outputs
Nsinv sgnb code5 vss vss nmos_lvt l=20n nfin=1
Nsinvp sgnb code5 vdd vdd pmos_lvt l=20n nfin=1

* even half: binary cells of 2 to 32 fins at 5 uA per fin give a 10 uA lsb
Nc0e m0e ibias vss vss nmos_lvt l=20n nfin=2
Nc1e m1e ibias vss vss nmos_lvt l=20n nfin=4
Nc2e m2e ibias vss vss nmos_lvt l=20n nfin=8
Nc3e m3e ibias vss vss nmos_lvt l=20n nfin=16
Nc4e m4e ibias vss vss nmos_lvt l=20n nfin=32
* bit switches sized with their cells
Ns0e mage code0 m0e vss nmos_lvt l=20n nfin=2
Ns1e mage code1 m1e vss nmos_lvt l=20n nfin=4
Ns2e mage code2 m2e vss nmos_lvt l=20n nfin=8
Ns3e mage code3 m3e vss nmos_lvt l=20n nfin=16
Ns4e mage code4 m4e vss nmos_lvt l=20n nfin=32
* sign steering, sized with the largest cell
Nspe ip_even sgnb mage vss nmos_lvt l=20n nfin=32
Nsne in_even code5 mage vss nmos_lvt l=20n nfin=32

* odd half: binary cells of 2 to 32 fins at 5 uA per fin give a 10 uA lsb
Nc0o m0o ibias vss vss nmos_lvt l=20n nfin=2
Nc1o m1o ibias vss vss nmos_lvt l=20n nfin=4
Nc2o m2o ibias vss vss nmos_lvt l=20n nfin=8
Nc3o m3o ibias vss vss nmos_lvt l=20n nfin=16
Nc4o m4o ibias vss vss nmos_lvt l=20n nfin=32
* bit switches sized with their cells
Ns0o mago code0 m0o vss nmos_lvt l=20n nfin=2
Ns1o mago code1 m1o vss nmos_lvt l=20n nfin=4
Ns2o mago code2 m2o vss nmos_lvt l=20n nfin=8
Ns3o mago code3 m3o vss nmos_lvt l=20n nfin=16
Ns4o mago code4 m4o vss nmos_lvt l=20n nfin=32
* sign steering, sized with the largest cell
Nspo ip_odd sgnb mago vss nmos_lvt l=20n nfin=32
Nsno in_odd code5 mago vss nmos_lvt l=20n nfin=32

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
