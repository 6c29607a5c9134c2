* rx_lane: the receiver slice from the pads to the 32-bit words
* err[31:0] stays inside: ngspice loses the supply of a call with more than 100 nodes
.subckt rx_lane padp padn ckp ckn iref rstn boost0 boost1 boost2 gain0 gain1 gain2 gain3 gain4 gain5 h1_0 h1_1 h1_2 h1_3 h1_4 h1_5 h2_0 h2_1 h2_2 h2_3 h2_4 h2_5 refde0 refde1 refde2 refde3 refde4 refde5 refde6 refde7 refee0 refee1 refee2 refee3 refee4 refee5 refee6 refee7 refdo0 refdo1 refdo2 refdo3 refdo4 refdo5 refdo6 refdo7 refeo0 refeo1 refeo2 refeo3 refeo4 refeo5 refeo6 refeo7 data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 data16 data17 data18 data19 data20 data21 data22 data23 data24 data25 data26 data27 data28 data29 data30 data31 wclk vdd vss
Xbias iref ib_term ib_ctle ib_vga ib_vgadac ib_sume ib_sumo ib_tap1 ib_tap2 ib_refde ib_refee ib_refdo ib_refeo vdd vss bias
Xfe padp padn vp vn boost0 boost1 boost2 gain0 gain1 gain2 gain3 gain4 gain5 ib_term ib_ctle ib_vga ib_vgadac vdd vss rx_frontend
Xclk ckp ckn ck0 ck180 dck0 dck180 vdd vss clock_buffer
Xtap1 h1_0 h1_1 h1_2 h1_3 h1_4 h1_5 ih1pe ih1ne ih1po ih1no ib_tap1 vdd vss tap_dac
Xtap2 h2_0 h2_1 h2_2 h2_3 h2_4 h2_5 ih2pe ih2ne ih2po ih2no ib_tap2 vdd vss tap_dac

* the other half's decision drives each summer's h1 pairs
Xeven vp vn qo qbo ih1pe ih1ne ih2pe ih2ne ck0 refde0 refde1 refde2 refde3 refde4 refde5 refde6 refde7 refee0 refee1 refee2 refee3 refee4 refee5 refee6 refee7 ib_sume ib_refde ib_refee qe qbe ee eeb sumep sumen vdd vss dfe_half
Xodd vp vn qe qbe ih1po ih1no ih2po ih2no ck180 refdo0 refdo1 refdo2 refdo3 refdo4 refdo5 refdo6 refdo7 refeo0 refeo1 refeo2 refeo3 refeo4 refeo5 refeo6 refeo7 ib_sumo ib_refdo ib_refeo qo qbo eo eob sumop sumon vdd vss dfe_half

Xdes qe qo ee eo dck0 dck180 rstn data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 data16 data17 data18 data19 data20 data21 data22 data23 data24 data25 data26 data27 data28 data29 data30 data31 err0 err1 err2 err3 err4 err5 err6 err7 err8 err9 err10 err11 err12 err13 err14 err15 err16 err17 err18 err19 err20 err21 err22 err23 err24 err25 err26 err27 err28 err29 err30 err31 wclk vdd vss deserializer

* long nets, from a floorplan sketch with x in um from the pads: rx_term 0-8, ctle 8-20 with its pair at the
* far edge, vga 20-30 on the centre line, the even half above it and the odd half below (summer 34-40, slicers
* 41-46 at 3 and 9 um off the centre line), clock_buffer 48-64 on the centre line, deserializer 66-84
* wiring is assumed at 0.2 fF/um, ASAP7's M2 and M3 at minimum width and spacing
* vga outputs to both summers: 5 um across and 6 um to each half, 17 um
Cl_vp vp vss {3.4*1f*wire_scale*cap_scale}
Cl_vn vn vss {3.4*1f*wire_scale*cap_scale}
* slicer clocks: 2 um to the slicer column, then up it past both slicers with short stubs, 16 um
Cl_ck0 ck0 vss {3.2*1f*wire_scale*cap_scale}
Cl_ck180 ck180 vss {3.2*1f*wire_scale*cap_scale}
* deserializer clocks: 2 um to the block and an 18 um spine across it, 20 um
Cl_dck0 dck0 vss {4*1f*wire_scale*cap_scale}
Cl_dck180 dck180 vss {4*1f*wire_scale*cap_scale}
* data decisions, with the data slicers at 3 um off the centre line: 15 um across it to the other half's h1
* pair, a 3 um stub to its own h2 pair on the way, and 25 um past the clock buffer to the deserializer
Cl_qe qe vss {8.6*1f*wire_scale*cap_scale}
Cl_qo qo vss {8.6*1f*wire_scale*cap_scale}
* the complements stop at the two summers, 18 um
Cl_qbe qbe vss {3.6*1f*wire_scale*cap_scale}
Cl_qbo qbo vss {3.6*1f*wire_scale*cap_scale}
* error decisions to the deserializer, 6 um further off the centre line than the data, 30 um
Cl_ee ee vss {6*1f*wire_scale*cap_scale}
Cl_eo eo vss {6*1f*wire_scale*cap_scale}
.ends rx_lane
