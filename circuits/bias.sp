* bias: the bench's 50 uA reference mirrored into 20 uA for every block
.subckt bias iref ibias_term ibias_ctle ibias_vga ibias_vgadac ibias_sume ibias_sumo ibias_tap1 ibias_tap2 ibias_refde ibias_refee ibias_refdo ibias_refeo vdd vss
* junction per fin: fin pitch 27 nm by contacted gate pitch 54 nm with both 54 nm walls, half of it on a
* diffusion shared in a stack (ASAP7 PDK Design Rule Manual, Sections 3.3 and 3.4)
* the kit's cards set no junction capacitance, so BSIM-CMG's defaults apply, about 0.05 fF a fin
.param jarea=1.458e-15 jper=108n jarea_shared=0.729e-15 jper_shared=54n

* reference diode, 5 uA per fin
Nref iref iref vss vss nmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}
* 50 uA into the pmos side; the loop holds its drain (x) at iref, so it copies Nref exactly
Nmir x iref vss vss nmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}

* pmos side, 2.5 uA per fin for headroom at the ripple trough
* Npd is not a diode: the loop sets pg so that Npd and Npdc carry Nmir's 50 uA, and every output sits
* at the same drain voltage as Npd, so the mirror ratio does not move with the supply
Npd pd pg vdd vdd pmos_lvt l=20n nfin=20 asej={20*jarea} adej={20*jarea_shared} psej={20*jper} pdej={20*jper_shared}
Npdc x vcp pd vdd pmos_lvt l=20n nfin=20 asej={20*jarea_shared} adej={20*jarea} psej={20*jper_shared} pdej={20*jper}

* loop amplifier
* about 7 uA from a 2-fin tail
Ntail tail iref vss vss nmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea} psej={2*jper} pdej={2*jper}
Nina a x tail vss nmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
Ninb pg iref tail vss nmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
Nlda a a vdd vdd pmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
Nldb pg a vdd vdd pmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
* 0.2 pF to vdd: dominant pole of the loop; more slows the loop and lets the 100 MHz ripple through
Ccomp pg vdd {0.2p*cap_scale}

* cascode gate, a pmos diode and 12 kohm below vdd
* 12 kohm at 10 uA gives the outputs 0.12 to 0.14 V of drain voltage, the most the ref_dac's input leaves
* at ss at the ripple trough
Npb vcm vcm vdd vdd pmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea} psej={2*jper} pdej={2*jper}
Rcb vcm vcp {12k*res_scale}
Ncb vcp iref vss vss nmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea} psej={2*jper} pdej={2*jper}
* 0.5 pF to vdd keeps vcp on the supply at the ripple frequency
Ccas vcp vdd {0.5p*cap_scale}

* 20 uA to term, not cascoded: its node sits at 0.55 V, too high for a cascode at 0.65 V
No_term ibias_term pg vdd vdd pmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea} psej={8*jper} pdej={8*jper}
* 20 uA to ctle
No_ctle p_ctle pg vdd vdd pmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea_shared} psej={8*jper} pdej={8*jper_shared}
Noc_ctle ibias_ctle vcp p_ctle vdd pmos_lvt l=20n nfin=8 asej={8*jarea_shared} adej={8*jarea} psej={8*jper_shared} pdej={8*jper}
* 20 uA to vga
No_vga p_vga pg vdd vdd pmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea_shared} psej={8*jper} pdej={8*jper_shared}
Noc_vga ibias_vga vcp p_vga vdd pmos_lvt l=20n nfin=8 asej={8*jarea_shared} adej={8*jarea} psej={8*jper_shared} pdej={8*jper}
* 20 uA to vgadac
No_vgadac p_vgadac pg vdd vdd pmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea_shared} psej={8*jper} pdej={8*jper_shared}
Noc_vgadac ibias_vgadac vcp p_vgadac vdd pmos_lvt l=20n nfin=8 asej={8*jarea_shared} adej={8*jarea} psej={8*jper_shared} pdej={8*jper}
* 20 uA to sume
No_sume p_sume pg vdd vdd pmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea_shared} psej={8*jper} pdej={8*jper_shared}
Noc_sume ibias_sume vcp p_sume vdd pmos_lvt l=20n nfin=8 asej={8*jarea_shared} adej={8*jarea} psej={8*jper_shared} pdej={8*jper}
* 20 uA to sumo
No_sumo p_sumo pg vdd vdd pmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea_shared} psej={8*jper} pdej={8*jper_shared}
Noc_sumo ibias_sumo vcp p_sumo vdd pmos_lvt l=20n nfin=8 asej={8*jarea_shared} adej={8*jarea} psej={8*jper_shared} pdej={8*jper}
* 20 uA to tap1
No_tap1 p_tap1 pg vdd vdd pmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea_shared} psej={8*jper} pdej={8*jper_shared}
Noc_tap1 ibias_tap1 vcp p_tap1 vdd pmos_lvt l=20n nfin=8 asej={8*jarea_shared} adej={8*jarea} psej={8*jper_shared} pdej={8*jper}
* 20 uA to tap2
No_tap2 p_tap2 pg vdd vdd pmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea_shared} psej={8*jper} pdej={8*jper_shared}
Noc_tap2 ibias_tap2 vcp p_tap2 vdd pmos_lvt l=20n nfin=8 asej={8*jarea_shared} adej={8*jarea} psej={8*jper_shared} pdej={8*jper}
* 20 uA to refde
No_refde p_refde pg vdd vdd pmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea_shared} psej={8*jper} pdej={8*jper_shared}
Noc_refde ibias_refde vcp p_refde vdd pmos_lvt l=20n nfin=8 asej={8*jarea_shared} adej={8*jarea} psej={8*jper_shared} pdej={8*jper}
* 20 uA to refee
No_refee p_refee pg vdd vdd pmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea_shared} psej={8*jper} pdej={8*jper_shared}
Noc_refee ibias_refee vcp p_refee vdd pmos_lvt l=20n nfin=8 asej={8*jarea_shared} adej={8*jarea} psej={8*jper_shared} pdej={8*jper}
* 20 uA to refdo
No_refdo p_refdo pg vdd vdd pmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea_shared} psej={8*jper} pdej={8*jper_shared}
Noc_refdo ibias_refdo vcp p_refdo vdd pmos_lvt l=20n nfin=8 asej={8*jarea_shared} adej={8*jarea} psej={8*jper_shared} pdej={8*jper}
* 20 uA to refeo
No_refeo p_refeo pg vdd vdd pmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea_shared} psej={8*jper} pdej={8*jper_shared}
Noc_refeo ibias_refeo vcp p_refeo vdd pmos_lvt l=20n nfin=8 asej={8*jarea_shared} adej={8*jarea} psej={8*jper_shared} pdej={8*jper}

Cw_iref iref vss {wire_ff*1f*wire_scale*cap_scale}
Cw_x x vss {wire_ff*1f*wire_scale*cap_scale}
Cw_pd pd vss {wire_ff*1f*wire_scale*cap_scale}
Cw_pg pg vss {wire_ff*1f*wire_scale*cap_scale}
Cw_tail tail vss {wire_ff*1f*wire_scale*cap_scale}
Cw_a a vss {wire_ff*1f*wire_scale*cap_scale}
Cw_vcm vcm vss {wire_ff*1f*wire_scale*cap_scale}
Cw_vcp vcp vss {wire_ff*1f*wire_scale*cap_scale}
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
Cw_p_ctle p_ctle vss {wire_ff*1f*wire_scale*cap_scale}
Cw_p_vga p_vga vss {wire_ff*1f*wire_scale*cap_scale}
Cw_p_vgadac p_vgadac vss {wire_ff*1f*wire_scale*cap_scale}
Cw_p_sume p_sume vss {wire_ff*1f*wire_scale*cap_scale}
Cw_p_sumo p_sumo vss {wire_ff*1f*wire_scale*cap_scale}
Cw_p_tap1 p_tap1 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_p_tap2 p_tap2 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_p_refde p_refde vss {wire_ff*1f*wire_scale*cap_scale}
Cw_p_refee p_refee vss {wire_ff*1f*wire_scale*cap_scale}
Cw_p_refdo p_refdo vss {wire_ff*1f*wire_scale*cap_scale}
Cw_p_refeo p_refeo vss {wire_ff*1f*wire_scale*cap_scale}
.ends bias
