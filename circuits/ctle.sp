* ctle: source-degenerated pair, split tails, 3-bit capacitor bank
.subckt ctle inp inn outp outn boost0 boost1 boost2 ibias vdd vss
* junction per fin: fin pitch 27 nm by contacted gate pitch 54 nm with both 54 nm walls, half of it on a
* diffusion shared in a stack (ASAP7 PDK Design Rule Manual, Sections 3.3 and 3.4)
* the kit's cards set no junction capacitance, so BSIM-CMG's defaults apply, about 0.05 fF a fin
.param jarea=1.458e-15 jper=108n jarea_shared=0.729e-15 jper_shared=54n

* bias diode, 5 uA per fin keeps the tails' saturation voltage near 70 mV
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}

* split tails, 0.8 mA each
Ntailp srcp ibias vss vss nmos_lvt l=20n nfin=160 asej={160*jarea} adej={160*jarea} psej={160*jper} pdej={160*jper}
Ntailn srcn ibias vss vss nmos_lvt l=20n nfin=160 asej={160*jarea} adej={160*jarea} psej={160*jper} pdej={160*jper}

* input pair, 5 uA per fin for gm/id near 12
Ninp outn inp srcp vss nmos_lvt l=20n nfin=160 asej={160*jarea} adej={160*jarea} psej={160*jper} pdej={160*jper}
Ninn outp inn srcn vss nmos_lvt l=20n nfin=160 asej={160*jarea} adej={160*jarea} psej={160*jper} pdej={160*jper}

* degeneration: 700 ohm sets the dc gain about 8 dB under the peak at the top code
Rdeg srcp srcn {700*res_scale}

* boost bank, binary; switch width follows the capacitor so each branch keeps one time constant
Cb0p srcp b0p {60f*cap_scale}
Cb0n srcn b0n {60f*cap_scale}
Nsw0 b0p boost0 b0n vss nmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea} psej={8*jper} pdej={8*jper}
Cb1p srcp b1p {120f*cap_scale}
Cb1n srcn b1n {120f*cap_scale}
Nsw1 b1p boost1 b1n vss nmos_lvt l=20n nfin=16 asej={16*jarea} adej={16*jarea} psej={16*jper} pdej={16*jper}
Cb2p srcp b2p {240f*cap_scale}
Cb2n srcn b2n {240f*cap_scale}
Nsw2 b2p boost2 b2n vss nmos_lvt l=20n nfin=32 asej={32*jarea} adej={32*jarea} psej={32*jper} pdej={32*jper}
* 200 kohm holds an off bit's plates near vss
Rb0p b0p vss {200k*res_scale}
Rb0n b0n vss {200k*res_scale}
Rb1p b1p vss {200k*res_scale}
Rb1n b1n vss {200k*res_scale}
Rb2p b2p vss {200k*res_scale}
Rb2n b2n vss {200k*res_scale}
* plate clamps: an on bit also ties its plates to vss, so after start-up they settle within 2 ns instead of 48 ns
* 2 fins for each 60 fF, in parallel with the bridging switch when on, so they add a little boost rather than cost it
Ncl0p b0p boost0 vss vss nmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea} psej={2*jper} pdej={2*jper}
Ncl0n b0n boost0 vss vss nmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea} psej={2*jper} pdej={2*jper}
Ncl1p b1p boost1 vss vss nmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
Ncl1n b1n boost1 vss vss nmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
Ncl2p b2p boost2 vss vss nmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea} psej={8*jper} pdej={8*jper}
Ncl2n b2n boost2 vss vss nmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea} psej={8*jper} pdej={8*jper}

* loads: 260 ohm, output common mode 0.50 V at tt and 0.43 V at ss and 0.650 V
* at 275 ohm the vga's tail sat only 2 to 12 mV above its saturation voltage there with the input peak
Rlp vdd outp {260*res_scale}
Rln vdd outn {260*res_scale}

Cw_outp outp vss {wire_ff*1f*wire_scale*cap_scale}
Cw_outn outn vss {wire_ff*1f*wire_scale*cap_scale}
Cw_srcp srcp vss {wire_ff*1f*wire_scale*cap_scale}
Cw_srcn srcn vss {wire_ff*1f*wire_scale*cap_scale}
Cw_ibias ibias vss {wire_ff*1f*wire_scale*cap_scale}
Cw_b0p b0p vss {wire_ff*1f*wire_scale*cap_scale}
Cw_b0n b0n vss {wire_ff*1f*wire_scale*cap_scale}
Cw_b1p b1p vss {wire_ff*1f*wire_scale*cap_scale}
Cw_b1n b1n vss {wire_ff*1f*wire_scale*cap_scale}
Cw_b2p b2p vss {wire_ff*1f*wire_scale*cap_scale}
Cw_b2n b2n vss {wire_ff*1f*wire_scale*cap_scale}
.ends ctle
