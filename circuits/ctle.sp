* ctle: source-degenerated pair, split tails, 3-bit capacitor bank
.subckt ctle inp inn outp outn boost0 boost1 boost2 ibias vdd vss

* bias diode, 5 uA per fin keeps the tails' saturation voltage near 70 mV
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=4

* split tails, 0.8 mA each
Ntailp srcp ibias vss vss nmos_lvt l=20n nfin=160
Ntailn srcn ibias vss vss nmos_lvt l=20n nfin=160

* input pair, 5 uA per fin for gm/id near 12
Ninp outn inp srcp vss nmos_lvt l=20n nfin=160
Ninn outp inn srcn vss nmos_lvt l=20n nfin=160

* degeneration: 700 ohm sets the dc gain about 8 dB under the peak at the top code
Rdeg srcp srcn {700*res_scale}

* boost bank, binary; switch width follows the capacitor so each branch keeps one time constant
Cb0p srcp b0p {60f*cap_scale}
Cb0n srcn b0n {60f*cap_scale}
Nsw0 b0p boost0 b0n vss nmos_lvt l=20n nfin=8
Cb1p srcp b1p {120f*cap_scale}
Cb1n srcn b1n {120f*cap_scale}
Nsw1 b1p boost1 b1n vss nmos_lvt l=20n nfin=16
Cb2p srcp b2p {240f*cap_scale}
Cb2n srcn b2n {240f*cap_scale}
Nsw2 b2p boost2 b2n vss nmos_lvt l=20n nfin=32
* keep the switched plates at the source level while off
Rb0p b0p vss {200k*res_scale}
Rb0n b0n vss {200k*res_scale}
Rb1p b1p vss {200k*res_scale}
Rb1n b1n vss {200k*res_scale}
Rb2p b2p vss {200k*res_scale}
Rb2n b2n vss {200k*res_scale}

* loads: 275 ohm puts the output common mode near 0.49 V
Rlp vdd outp {275*res_scale}
Rln vdd outn {275*res_scale}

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
