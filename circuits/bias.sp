* bias: the bench's 50 uA reference mirrored into 20 uA for every block
.subckt bias iref ibias_term ibias_ctle ibias_vga ibias_vgadac ibias_sume ibias_sumo ibias_tap1 ibias_tap2 ibias_refde ibias_refee ibias_refdo ibias_refeo vdd vss
* junction per fin: fin pitch 27 nm by contacted gate pitch 54 nm with both 54 nm walls, half of it on a
* diffusion shared in a stack (ASAP7 PDK Design Rule Manual, Sections 3.3 and 3.4)
* the kit's cards set no junction capacitance, so BSIM-CMG's defaults apply, about 0.05 fF a fin
.param jarea=1.458e-15 jper=108n jarea_shared=0.729e-15 jper_shared=54n

* reference diode, 5 uA per fin
Nref iref iref vss vss nmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}
* 50 uA into the pmos diode
Nmir pg iref vss vss nmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}
* pmos diode, 5 uA per fin
Npd pg pg vdd vdd pmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}

* 20 uA to term
No_term ibias_term pg vdd vdd pmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
* 20 uA to ctle
No_ctle ibias_ctle pg vdd vdd pmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
* 20 uA to vga
No_vga ibias_vga pg vdd vdd pmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
* 20 uA to vgadac
No_vgadac ibias_vgadac pg vdd vdd pmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
* 20 uA to sume
No_sume ibias_sume pg vdd vdd pmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
* 20 uA to sumo
No_sumo ibias_sumo pg vdd vdd pmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
* 20 uA to tap1
No_tap1 ibias_tap1 pg vdd vdd pmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
* 20 uA to tap2
No_tap2 ibias_tap2 pg vdd vdd pmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
* 20 uA to refde
No_refde ibias_refde pg vdd vdd pmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
* 20 uA to refee
No_refee ibias_refee pg vdd vdd pmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
* 20 uA to refdo
No_refdo ibias_refdo pg vdd vdd pmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
* 20 uA to refeo
No_refeo ibias_refeo pg vdd vdd pmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}

Cw_iref iref vss {wire_ff*1f*wire_scale*cap_scale}
Cw_pg pg vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ibias_term ibias_term vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ibias_ctle ibias_ctle vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ibias_vga ibias_vga vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ibias_vgadac ibias_vgadac vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ibias_sume ibias_sume vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ibias_sumo ibias_sumo vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ibias_tap1 ibias_tap1 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ibias_tap2 ibias_tap2 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ibias_refde ibias_refde vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ibias_refee ibias_refee vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ibias_refdo ibias_refdo vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ibias_refeo ibias_refeo vss {wire_ff*1f*wire_scale*cap_scale}
.ends bias
