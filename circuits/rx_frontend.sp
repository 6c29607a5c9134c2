* rx_frontend: pads and termination, ctle, vga and its gain dac
.subckt rx_frontend padp padn outp outn boost0 boost1 boost2 gain0 gain1 gain2 gain3 gain4 gain5 ib_term ib_ctle ib_vga ib_vgadac vdd vss
Xterm padp padn tp tn ib_term vdd vss rx_term
Xctle tp tn cp cn boost0 boost1 boost2 ib_ctle vdd vss ctle
Xgdac gain0 gain1 gain2 gain3 gain4 gain5 vcp vcn ib_vgadac vdd vss vga_dac
Xvga cp cn outp outn vcp vcn ib_vga vdd vss vga

* termination tap to the ctle's pair across its capacitor bank, 12 um at the 0.2 fF/um of the lane's floorplan sketch
Cl_tp tp vss {2.4*1f*wire_scale*cap_scale}
Cl_tn tn vss {2.4*1f*wire_scale*cap_scale}
.ends rx_frontend
