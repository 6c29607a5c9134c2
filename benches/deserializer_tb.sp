deserializer testbench: prbs7 and word-toggle streams, reset released at three phases against ck0, retiming probe

.include ../circuits/deserializer.sp

.param ui=71.428571p period={2*ui}

* slicer-like stream driver, the sizes of the slicer's set and clear drivers
.subckt bench_stream in out vdd vss
Nap mid in vdd vdd pmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea} psej={2*jper} pdej={2*jper}
Nan mid in vss vss nmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea} psej={2*jper} pdej={2*jper}
Nbp out mid vdd vdd pmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea} psej={8*jper} pdej={8*jper}
Nbn out mid vss vss nmos_lvt l=20n nfin=6 asej={6*jarea} adej={6*jarea} psej={6*jper} pdej={6*jper}
Cw_mid mid vss {wire_ff*1f*wire_scale*cap_scale}
Cw_out out vss {wire_ff*1f*wire_scale*cap_scale}
.ends bench_stream

* clock driver, the size of the clock buffer's deserializer driver
.subckt bench_clock in out vdd vss
Nap mid in vdd vdd pmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea} psej={8*jper} pdej={8*jper}
Nan mid in vss vss nmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea} psej={8*jper} pdej={8*jper}
Nbp out mid vdd vdd pmos_lvt l=20n nfin=40 asej={40*jarea} adej={40*jarea} psej={40*jper} pdej={40*jper}
Nbn out mid vss vss nmos_lvt l=20n nfin=40 asej={40*jarea} adej={40*jarea} psej={40*jper} pdej={40*jper}
Cw_mid mid vss {wire_ff*1f*wire_scale*cap_scale}
Cw_out out vss {wire_ff*1f*wire_scale*cap_scale}
.ends bench_clock

* deserializer with its own drivers and the logic's 1 fF on every output
.subckt bench_dut de_in do_in ee_in eo_in ck0_in ck180_in rstn data0 data1 data2 data3 data4 data5
+ data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 data16 data17 data18 data19
+ data20 data21 data22 data23 data24 data25 data26 data27 data28 data29 data30 data31 err0 err1 err2
+ err3 err4 err5 err6 err7 err8 err9 err10 err11 err12 err13 err14 err15 err16 err17 err18 err19
+ err20 err21 err22 err23 err24 err25 err26 err27 err28 err29 err30 err31 wclk vdd vdrive vss
Xde de_in de vdrive vss bench_stream
Xdo do_in do vdrive vss bench_stream
Xee ee_in ee vdrive vss bench_stream
Xeo eo_in eo vdrive vss bench_stream
Xck0 ck0_in ck0 vdrive vss bench_clock
Xck180 ck180_in ck180 vdrive vss bench_clock
Xd de do ee eo ck0 ck180 rstn data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10
+ data11 data12 data13 data14 data15 data16 data17 data18 data19 data20 data21 data22 data23 data24
+ data25 data26 data27 data28 data29 data30 data31 err0 err1 err2 err3 err4 err5 err6 err7 err8 err9
+ err10 err11 err12 err13 err14 err15 err16 err17 err18 err19 err20 err21 err22 err23 err24 err25
+ err26 err27 err28 err29 err30 err31 wclk vdd vss deserializer
Cl_data0 data0 vss 1f
Cl_data1 data1 vss 1f
Cl_data2 data2 vss 1f
Cl_data3 data3 vss 1f
Cl_data4 data4 vss 1f
Cl_data5 data5 vss 1f
Cl_data6 data6 vss 1f
Cl_data7 data7 vss 1f
Cl_data8 data8 vss 1f
Cl_data9 data9 vss 1f
Cl_data10 data10 vss 1f
Cl_data11 data11 vss 1f
Cl_data12 data12 vss 1f
Cl_data13 data13 vss 1f
Cl_data14 data14 vss 1f
Cl_data15 data15 vss 1f
Cl_data16 data16 vss 1f
Cl_data17 data17 vss 1f
Cl_data18 data18 vss 1f
Cl_data19 data19 vss 1f
Cl_data20 data20 vss 1f
Cl_data21 data21 vss 1f
Cl_data22 data22 vss 1f
Cl_data23 data23 vss 1f
Cl_data24 data24 vss 1f
Cl_data25 data25 vss 1f
Cl_data26 data26 vss 1f
Cl_data27 data27 vss 1f
Cl_data28 data28 vss 1f
Cl_data29 data29 vss 1f
Cl_data30 data30 vss 1f
Cl_data31 data31 vss 1f
Cl_err0 err0 vss 1f
Cl_err1 err1 vss 1f
Cl_err2 err2 vss 1f
Cl_err3 err3 vss 1f
Cl_err4 err4 vss 1f
Cl_err5 err5 vss 1f
Cl_err6 err6 vss 1f
Cl_err7 err7 vss 1f
Cl_err8 err8 vss 1f
Cl_err9 err9 vss 1f
Cl_err10 err10 vss 1f
Cl_err11 err11 vss 1f
Cl_err12 err12 vss 1f
Cl_err13 err13 vss 1f
Cl_err14 err14 vss 1f
Cl_err15 err15 vss 1f
Cl_err16 err16 vss 1f
Cl_err17 err17 vss 1f
Cl_err18 err18 vss 1f
Cl_err19 err19 vss 1f
Cl_err20 err20 vss 1f
Cl_err21 err21 vss 1f
Cl_err22 err22 vss 1f
Cl_err23 err23 vss 1f
Cl_err24 err24 vss 1f
Cl_err25 err25 vss 1f
Cl_err26 err26 vss 1f
Cl_err27 err27 vss 1f
Cl_err28 err28 vss 1f
Cl_err29 err29 vss 1f
Cl_err30 err30 vss 1f
Cl_err31 err31 vss 1f
Cl_wclk wclk vss 1f
.ends bench_dut

* retiming probe: two retiming latches and their first shift stages on a copy of the deserializer's clock
* drivers, one decision edge a cycle, 1.5 ps later each cycle
* 9 fF of route and 4 fF for the gates of the streams, so that clock0 keeps the deserializer's edge
.subckt bench_probe rise_in fall_in ck0_in ck180_in vdd vss
Xrise rise_in d_rise vdd vss bench_stream
Xfall fall_in d_fall vdd vss bench_stream
Xck0 ck0_in ck0 vdd vss bench_clock
Xck180 ck180_in ck180 vdd vss bench_clock
Nck0ap clock0_mid ck0 vdd vdd pmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}
Nck0an clock0_mid ck0 vss vss nmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}
Nck0bp clock0 clock0_mid vdd vdd pmos_lvt l=20n nfin=40 asej={40*jarea} adej={40*jarea} psej={40*jper} pdej={40*jper}
Nck0bn clock0 clock0_mid vss vss nmos_lvt l=20n nfin=40 asej={40*jarea} adej={40*jarea} psej={40*jper} pdej={40*jper}
Nck180ap clock180_mid ck180 vdd vdd pmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}
Nck180an clock180_mid ck180 vss vss nmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}
Nck180bp clock180 clock180_mid vdd vdd pmos_lvt l=20n nfin=40 asej={40*jarea} adej={40*jarea} psej={40*jper} pdej={40*jper}
Nck180bn clock180 clock180_mid vss vss nmos_lvt l=20n nfin=40 asej={40*jarea} adej={40*jarea} psej={40*jper} pdej={40*jper}
Cw_clock0_mid clock0_mid vss {wire_ff*1f*wire_scale*cap_scale}
Cw_clock180_mid clock180_mid vss {wire_ff*1f*wire_scale*cap_scale}
Clong_clock0 clock0 vss {9*1f*wire_scale*cap_scale}
Clong_clock180 clock180 vss {9*1f*wire_scale*cap_scale}
Cgates_clock0 clock0 vss 4f
Cgates_clock180 clock180 vss 4f
Xretime_rise d_rise retimed_rise clock0 clock180 vdd vss des_retime
Xretime_fall d_fall retimed_fall clock0 clock180 vdd vss des_retime
Xshift_rise retimed_rise shift_rise clock180 clock0 vdd vss des_flop
Xshift_fall retimed_fall shift_fall clock180 clock0 vdd vss des_flop
.ends bench_probe

* supplies, one for each deserializer
Vdrive vdrive 0 {vdd}
Vdd_a vdd_a 0 {vdd}
Vdd_b vdd_b 0 {vdd}
Vdd_c vdd_c 0 {vdd}

* clocks, 7 GHz with 15 ps edges, ck0 rising at 7.5 ps
Vck0 ck0_ideal 0 PULSE(0 {vdd} 0 15p 15p {period/2-15p} {period})
Vck180 ck180_ideal 0 PULSE({vdd} 0 0 15p 15p {period/2-15p} {period})

* reset released 15, 35 and 105 ps after a ck0 source edge, 20 ps ramps
* the deserializer's own clock0 rises about 30 ps after the source edge
Vrstn_a rstn_a 0 PWL(0 0 726.79p 0 746.79p {vdd})
Vrstn_b rstn_b 0 PWL(0 0 746.79p 0 766.79p {vdd})
Vrstn_c rstn_c 0 PWL(0 0 816.79p 0 836.79p {vdd})

* streams
* prbs: prbs7 (x^7 + x^6 + 1) from all ones, bit n on the even stream when n is even, each edge 15 ps after
* its clock source edge like the fastest slicer decision (ff, 50 mV), which sets the hold window
* toggle: a 32-bit block and its complement in turn, so every word output toggles on every word, each edge
* 120 ps after its clock source edge like an error slicer close to its threshold (ss), which sets the setup window
Vprbs_even prbs_even_ideal 0 PWL(
+ 0.00p 0 443.57p 0 458.57p {vdd} 586.43p {vdd} 601.43p 0 872.14p 0
+ 887.14p {vdd} 1015.00p {vdd} 1030.00p 0 1300.71p 0 1315.71p {vdd} 1586.43p {vdd}
+ 1601.43p 0 1729.29p 0 1744.29p {vdd} 2015.00p {vdd} 2030.00p 0 2157.86p 0
+ 2172.86p {vdd} 2300.71p {vdd} 2315.71p 0 2443.57p 0 2458.57p {vdd} 2729.29p {vdd}
+ 2744.29p 0 2872.14p 0 2887.14p {vdd} 3443.57p {vdd} 3458.57p 0 3586.43p 0
+ 3601.43p {vdd} 3872.14p {vdd} 3887.14p 0 4300.71p 0 4315.71p {vdd} 4586.43p {vdd}
+ 4601.43p 0 4729.29p 0 4744.29p {vdd} 4872.14p {vdd} 4887.14p 0 5157.86p 0
+ 5172.86p {vdd} 5300.71p {vdd} 5315.71p 0 5443.57p 0 5458.57p {vdd} 5872.14p {vdd}
+ 5887.14p 0 6015.00p 0 6030.00p {vdd} 6443.57p {vdd} 6458.57p 0 6729.29p 0
+ 6744.29p {vdd} 7015.00p {vdd} 7030.00p 0 7300.71p 0 7315.71p {vdd} 7443.57p {vdd}
+ 7458.57p 0 7586.43p 0 7601.43p {vdd} 7729.29p {vdd} 7744.29p 0 7872.14p 0
+ 7887.14p {vdd} 8015.00p {vdd} 8030.00p 0 8157.86p 0 8172.86p {vdd} 9157.86p {vdd}
+ 9172.86p 0 10015.00p 0 10030.00p {vdd} 10157.86p {vdd} 10172.86p 0 10872.14p 0
+ 10887.14p {vdd} 11157.86p {vdd} 11172.86p 0 11729.29p 0 11744.29p {vdd} 11872.14p {vdd}
+ 11887.14p 0 12015.00p 0 12030.00p {vdd} 12157.86p {vdd} 12172.86p 0 12586.43p 0
+ 12601.43p {vdd})

Vprbs_odd prbs_odd_ideal 0 PWL(
+ 0.00p 0 943.57p 0 958.57p {vdd} 1086.43p {vdd} 1101.43p 0 1800.71p 0
+ 1815.71p {vdd} 2086.43p {vdd} 2101.43p 0 2657.86p 0 2672.86p {vdd} 2800.71p {vdd}
+ 2815.71p 0 2943.57p 0 2958.57p {vdd} 3086.43p {vdd} 3101.43p 0 3515.00p 0
+ 3530.00p {vdd} 4086.43p {vdd} 4101.43p 0 4372.14p 0 4387.14p {vdd} 4515.00p {vdd}
+ 4530.00p 0 4943.57p 0 4958.57p {vdd} 5086.43p {vdd} 5101.43p 0 5229.29p 0
+ 5244.29p {vdd} 5515.00p {vdd} 5530.00p 0 5800.71p 0 5815.71p {vdd} 6229.29p {vdd}
+ 6244.29p 0 6372.14p 0 6387.14p {vdd} 6515.00p {vdd} 6530.00p 0 6657.86p 0
+ 6672.86p {vdd} 6800.71p {vdd} 6815.71p 0 7086.43p 0 7101.43p {vdd} 7800.71p {vdd}
+ 7815.71p 0 7943.57p 0 7958.57p {vdd} 8086.43p {vdd} 8101.43p 0 8657.86p 0
+ 8672.86p {vdd} 9086.43p {vdd} 9101.43p 0 9515.00p 0 9530.00p {vdd} 9657.86p {vdd}
+ 9672.86p 0 9943.57p 0 9958.57p {vdd} 10086.43p {vdd} 10101.43p 0 10372.14p 0
+ 10387.14p {vdd} 10657.86p {vdd} 10672.86p 0 10800.71p 0 10815.71p {vdd} 11086.43p {vdd}
+ 11101.43p 0 11229.29p 0 11244.29p {vdd} 11372.14p {vdd} 11387.14p 0 11515.00p 0
+ 11530.00p {vdd} 11800.71p {vdd} 11815.71p 0 11943.57p 0 11958.57p {vdd} 12515.00p {vdd}
+ 12530.00p 0 12657.86p 0 12672.86p {vdd} 12943.57p {vdd} 12958.57p 0)

Vtoggle_even toggle_even_ideal 0 PWL(
+ 0.00p {vdd} 548.57p {vdd} 563.57p 0 691.43p 0 706.43p {vdd} 834.29p {vdd}
+ 849.29p 0 977.14p 0 992.14p {vdd} 1120.00p {vdd} 1135.00p 0 1405.71p 0
+ 1420.71p {vdd} 2120.00p {vdd} 2135.00p 0 2262.86p 0 2277.86p {vdd} 2405.71p {vdd}
+ 2420.71p 0 2834.29p 0 2849.29p {vdd} 2977.14p {vdd} 2992.14p 0 3120.00p 0
+ 3135.00p {vdd} 3262.86p {vdd} 3277.86p 0 3405.71p 0 3420.71p {vdd} 3691.43p {vdd}
+ 3706.43p 0 4405.71p 0 4420.71p {vdd} 4548.57p {vdd} 4563.57p 0 4691.43p 0
+ 4706.43p {vdd} 5120.00p {vdd} 5135.00p 0 5262.86p 0 5277.86p {vdd} 5405.71p {vdd}
+ 5420.71p 0 5548.57p 0 5563.57p {vdd} 5691.43p {vdd} 5706.43p 0 5977.14p 0
+ 5992.14p {vdd} 6691.43p {vdd} 6706.43p 0 6834.29p 0 6849.29p {vdd} 6977.14p {vdd}
+ 6992.14p 0 7405.71p 0 7420.71p {vdd} 7548.57p {vdd} 7563.57p 0 7691.43p 0
+ 7706.43p {vdd} 7834.29p {vdd} 7849.29p 0 7977.14p 0 7992.14p {vdd} 8262.86p {vdd}
+ 8277.86p 0 8977.14p 0 8992.14p {vdd} 9120.00p {vdd} 9135.00p 0 9262.86p 0
+ 9277.86p {vdd} 9691.43p {vdd} 9706.43p 0 9834.29p 0 9849.29p {vdd} 9977.14p {vdd}
+ 9992.14p 0 10120.00p 0 10135.00p {vdd} 10262.86p {vdd} 10277.86p 0 10548.57p 0
+ 10563.57p {vdd} 11262.86p {vdd} 11277.86p 0 11405.71p 0 11420.71p {vdd} 11548.57p {vdd}
+ 11563.57p 0 11977.14p 0 11992.14p {vdd} 12120.00p {vdd} 12135.00p 0 12262.86p 0
+ 12277.86p {vdd} 12405.71p {vdd} 12420.71p 0 12548.57p 0 12563.57p {vdd} 12834.29p {vdd}
+ 12849.29p 0)

Vtoggle_odd toggle_odd_ideal 0 PWL(
+ 0.00p 0 334.29p 0 349.29p {vdd} 762.86p {vdd} 777.86p 0 1048.57p 0
+ 1063.57p {vdd} 1334.29p {vdd} 1349.29p 0 1620.00p 0 1635.00p {vdd} 1762.86p {vdd}
+ 1777.86p 0 1905.71p 0 1920.71p {vdd} 2048.57p {vdd} 2063.57p 0 2191.43p 0
+ 2206.43p {vdd} 2334.29p {vdd} 2349.29p 0 2477.14p 0 2492.14p {vdd} 2620.00p {vdd}
+ 2635.00p 0 3048.57p 0 3063.57p {vdd} 3334.29p {vdd} 3349.29p 0 3620.00p 0
+ 3635.00p {vdd} 3905.71p {vdd} 3920.71p 0 4048.57p 0 4063.57p {vdd} 4191.43p {vdd}
+ 4206.43p 0 4334.29p 0 4349.29p {vdd} 4477.14p {vdd} 4492.14p 0 4620.00p 0
+ 4635.00p {vdd} 4762.86p {vdd} 4777.86p 0 4905.71p 0 4920.71p {vdd} 5334.29p {vdd}
+ 5349.29p 0 5620.00p 0 5635.00p {vdd} 5905.71p {vdd} 5920.71p 0 6191.43p 0
+ 6206.43p {vdd} 6334.29p {vdd} 6349.29p 0 6477.14p 0 6492.14p {vdd} 6620.00p {vdd}
+ 6635.00p 0 6762.86p 0 6777.86p {vdd} 6905.71p {vdd} 6920.71p 0 7048.57p 0
+ 7063.57p {vdd} 7191.43p {vdd} 7206.43p 0 7620.00p 0 7635.00p {vdd} 7905.71p {vdd}
+ 7920.71p 0 8191.43p 0 8206.43p {vdd} 8477.14p {vdd} 8492.14p 0 8620.00p 0
+ 8635.00p {vdd} 8762.86p {vdd} 8777.86p 0 8905.71p 0 8920.71p {vdd} 9048.57p {vdd}
+ 9063.57p 0 9191.43p 0 9206.43p {vdd} 9334.29p {vdd} 9349.29p 0 9477.14p 0
+ 9492.14p {vdd} 9905.71p {vdd} 9920.71p 0 10191.43p 0 10206.43p {vdd} 10477.14p {vdd}
+ 10492.14p 0 10762.86p 0 10777.86p {vdd} 10905.71p {vdd} 10920.71p 0 11048.57p 0
+ 11063.57p {vdd} 11191.43p {vdd} 11206.43p 0 11334.29p 0 11349.29p {vdd} 11477.14p {vdd}
+ 11492.14p 0 11620.00p 0 11635.00p {vdd} 11762.86p {vdd} 11777.86p 0 12191.43p 0
+ 12206.43p {vdd} 12477.14p {vdd} 12492.14p 0 12762.86p 0 12777.86p {vdd} 13048.57p {vdd}
+ 13063.57p 0)

* probe decisions, from 40 ps before to 39.5 ps after the clock source edge, both ways
Vprobe_rise probe_rise_ideal 0 PWL(
+ 0.00p 0 388.57p 0 403.57p {vdd} 532.93p {vdd} 547.93p 0 677.29p 0
+ 692.29p {vdd} 821.64p {vdd} 836.64p 0 966.00p 0 981.00p {vdd} 1110.36p {vdd}
+ 1125.36p 0 1254.71p 0 1269.71p {vdd} 1399.07p {vdd} 1414.07p 0 1543.43p 0
+ 1558.43p {vdd} 1687.79p {vdd} 1702.79p 0 1832.14p 0 1847.14p {vdd} 1976.50p {vdd}
+ 1991.50p 0 2120.86p 0 2135.86p {vdd} 2265.21p {vdd} 2280.21p 0 2409.57p 0
+ 2424.57p {vdd} 2553.93p {vdd} 2568.93p 0 2698.29p 0 2713.29p {vdd} 2842.64p {vdd}
+ 2857.64p 0 2987.00p 0 3002.00p {vdd} 3131.36p {vdd} 3146.36p 0 3275.71p 0
+ 3290.71p {vdd} 3420.07p {vdd} 3435.07p 0 3564.43p 0 3579.43p {vdd} 3708.79p {vdd}
+ 3723.79p 0 3853.14p 0 3868.14p {vdd} 3997.50p {vdd} 4012.50p 0 4141.86p 0
+ 4156.86p {vdd} 4286.21p {vdd} 4301.21p 0 4430.57p 0 4445.57p {vdd} 4574.93p {vdd}
+ 4589.93p 0 4719.29p 0 4734.29p {vdd} 4863.64p {vdd} 4878.64p 0 5008.00p 0
+ 5023.00p {vdd} 5152.36p {vdd} 5167.36p 0 5296.71p 0 5311.71p {vdd} 5441.07p {vdd}
+ 5456.07p 0 5585.43p 0 5600.43p {vdd} 5729.79p {vdd} 5744.79p 0 5874.14p 0
+ 5889.14p {vdd} 6018.50p {vdd} 6033.50p 0 6162.86p 0 6177.86p {vdd} 6307.21p {vdd}
+ 6322.21p 0 6451.57p 0 6466.57p {vdd} 6595.93p {vdd} 6610.93p 0 6740.29p 0
+ 6755.29p {vdd} 6884.64p {vdd} 6899.64p 0 7029.00p 0 7044.00p {vdd} 7173.36p {vdd}
+ 7188.36p 0 7317.71p 0 7332.71p {vdd} 7462.07p {vdd} 7477.07p 0 7606.43p 0
+ 7621.43p {vdd} 7750.79p {vdd} 7765.79p 0 7895.14p 0 7910.14p {vdd} 8039.50p {vdd}
+ 8054.50p 0)

Vprobe_fall probe_fall_ideal 0 PWL(
+ 0.00p {vdd} 388.57p {vdd} 403.57p 0 532.93p 0 547.93p {vdd} 677.29p {vdd}
+ 692.29p 0 821.64p 0 836.64p {vdd} 966.00p {vdd} 981.00p 0 1110.36p 0
+ 1125.36p {vdd} 1254.71p {vdd} 1269.71p 0 1399.07p 0 1414.07p {vdd} 1543.43p {vdd}
+ 1558.43p 0 1687.79p 0 1702.79p {vdd} 1832.14p {vdd} 1847.14p 0 1976.50p 0
+ 1991.50p {vdd} 2120.86p {vdd} 2135.86p 0 2265.21p 0 2280.21p {vdd} 2409.57p {vdd}
+ 2424.57p 0 2553.93p 0 2568.93p {vdd} 2698.29p {vdd} 2713.29p 0 2842.64p 0
+ 2857.64p {vdd} 2987.00p {vdd} 3002.00p 0 3131.36p 0 3146.36p {vdd} 3275.71p {vdd}
+ 3290.71p 0 3420.07p 0 3435.07p {vdd} 3564.43p {vdd} 3579.43p 0 3708.79p 0
+ 3723.79p {vdd} 3853.14p {vdd} 3868.14p 0 3997.50p 0 4012.50p {vdd} 4141.86p {vdd}
+ 4156.86p 0 4286.21p 0 4301.21p {vdd} 4430.57p {vdd} 4445.57p 0 4574.93p 0
+ 4589.93p {vdd} 4719.29p {vdd} 4734.29p 0 4863.64p 0 4878.64p {vdd} 5008.00p {vdd}
+ 5023.00p 0 5152.36p 0 5167.36p {vdd} 5296.71p {vdd} 5311.71p 0 5441.07p 0
+ 5456.07p {vdd} 5585.43p {vdd} 5600.43p 0 5729.79p 0 5744.79p {vdd} 5874.14p {vdd}
+ 5889.14p 0 6018.50p 0 6033.50p {vdd} 6162.86p {vdd} 6177.86p 0 6307.21p 0
+ 6322.21p {vdd} 6451.57p {vdd} 6466.57p 0 6595.93p 0 6610.93p {vdd} 6740.29p {vdd}
+ 6755.29p 0 6884.64p 0 6899.64p {vdd} 7029.00p {vdd} 7044.00p 0 7173.36p 0
+ 7188.36p {vdd} 7317.71p {vdd} 7332.71p 0 7462.07p 0 7477.07p {vdd} 7606.43p {vdd}
+ 7621.43p 0 7750.79p 0 7765.79p {vdd} 7895.14p {vdd} 7910.14p 0 8039.50p 0
+ 8054.50p {vdd})

Xprobe probe_rise_ideal probe_fall_ideal ck0_ideal ck180_ideal vdrive 0 bench_probe

* a and c get the prbs as data and b gets it as errors
Xa prbs_even_ideal prbs_odd_ideal toggle_even_ideal toggle_odd_ideal ck0_ideal ck180_ideal rstn_a
+ data0_a data1_a data2_a data3_a data4_a data5_a data6_a data7_a data8_a data9_a data10_a data11_a
+ data12_a data13_a data14_a data15_a data16_a data17_a data18_a data19_a data20_a data21_a data22_a
+ data23_a data24_a data25_a data26_a data27_a data28_a data29_a data30_a data31_a err0_a err1_a
+ err2_a err3_a err4_a err5_a err6_a err7_a err8_a err9_a err10_a err11_a err12_a err13_a err14_a
+ err15_a err16_a err17_a err18_a err19_a err20_a err21_a err22_a err23_a err24_a err25_a err26_a
+ err27_a err28_a err29_a err30_a err31_a wclk_a vdd_a vdrive 0 bench_dut
Xb toggle_even_ideal toggle_odd_ideal prbs_even_ideal prbs_odd_ideal ck0_ideal ck180_ideal rstn_b
+ data0_b data1_b data2_b data3_b data4_b data5_b data6_b data7_b data8_b data9_b data10_b data11_b
+ data12_b data13_b data14_b data15_b data16_b data17_b data18_b data19_b data20_b data21_b data22_b
+ data23_b data24_b data25_b data26_b data27_b data28_b data29_b data30_b data31_b err0_b err1_b
+ err2_b err3_b err4_b err5_b err6_b err7_b err8_b err9_b err10_b err11_b err12_b err13_b err14_b
+ err15_b err16_b err17_b err18_b err19_b err20_b err21_b err22_b err23_b err24_b err25_b err26_b
+ err27_b err28_b err29_b err30_b err31_b wclk_b vdd_b vdrive 0 bench_dut
Xc prbs_even_ideal prbs_odd_ideal toggle_even_ideal toggle_odd_ideal ck0_ideal ck180_ideal rstn_c
+ data0_c data1_c data2_c data3_c data4_c data5_c data6_c data7_c data8_c data9_c data10_c data11_c
+ data12_c data13_c data14_c data15_c data16_c data17_c data18_c data19_c data20_c data21_c data22_c
+ data23_c data24_c data25_c data26_c data27_c data28_c data29_c data30_c data31_c err0_c err1_c
+ err2_c err3_c err4_c err5_c err6_c err7_c err8_c err9_c err10_c err11_c err12_c err13_c err14_c
+ err15_c err16_c err17_c err18_c err19_c err20_c err21_c err22_c err23_c err24_c err25_c err26_c
+ err27_c err28_c err29_c err30_c err31_c wclk_c vdd_c vdrive 0 bench_dut

.save v(xprobe.d_rise) v(xprobe.d_fall) v(xprobe.clock0) v(xprobe.ck0) v(xprobe.retimed_rise)
+ v(xprobe.retimed_fall) v(xprobe.shift_rise) v(xprobe.shift_fall)
+ v(xa.de) v(xa.do) v(xa.ee) v(xa.eo) v(xa.ck0) v(xa.ck180) v(xa.xd.clock0) v(xa.xd.clock180) v(rstn_a) v(vdd_a) i(vdd_a)
+ v(data0_a) v(data1_a) v(data2_a) v(data3_a) v(data4_a) v(data5_a) v(data6_a) v(data7_a) v(data8_a)
+ v(data9_a) v(data10_a) v(data11_a) v(data12_a) v(data13_a) v(data14_a) v(data15_a) v(data16_a)
+ v(data17_a) v(data18_a) v(data19_a) v(data20_a) v(data21_a) v(data22_a) v(data23_a) v(data24_a)
+ v(data25_a) v(data26_a) v(data27_a) v(data28_a) v(data29_a) v(data30_a) v(data31_a) v(err0_a)
+ v(err1_a) v(err2_a) v(err3_a) v(err4_a) v(err5_a) v(err6_a) v(err7_a) v(err8_a) v(err9_a)
+ v(err10_a) v(err11_a) v(err12_a) v(err13_a) v(err14_a) v(err15_a) v(err16_a) v(err17_a) v(err18_a)
+ v(err19_a) v(err20_a) v(err21_a) v(err22_a) v(err23_a) v(err24_a) v(err25_a) v(err26_a) v(err27_a)
+ v(err28_a) v(err29_a) v(err30_a) v(err31_a) v(wclk_a) v(xb.de) v(xb.do) v(xb.ee) v(xb.eo)
+ v(xb.ck0) v(xb.ck180) v(xb.xd.clock0) v(xb.xd.clock180) v(rstn_b) v(vdd_b) i(vdd_b) v(data0_b) v(data1_b) v(data2_b) v(data3_b)
+ v(data4_b) v(data5_b) v(data6_b) v(data7_b) v(data8_b) v(data9_b) v(data10_b) v(data11_b)
+ v(data12_b) v(data13_b) v(data14_b) v(data15_b) v(data16_b) v(data17_b) v(data18_b) v(data19_b)
+ v(data20_b) v(data21_b) v(data22_b) v(data23_b) v(data24_b) v(data25_b) v(data26_b) v(data27_b)
+ v(data28_b) v(data29_b) v(data30_b) v(data31_b) v(err0_b) v(err1_b) v(err2_b) v(err3_b) v(err4_b)
+ v(err5_b) v(err6_b) v(err7_b) v(err8_b) v(err9_b) v(err10_b) v(err11_b) v(err12_b) v(err13_b)
+ v(err14_b) v(err15_b) v(err16_b) v(err17_b) v(err18_b) v(err19_b) v(err20_b) v(err21_b) v(err22_b)
+ v(err23_b) v(err24_b) v(err25_b) v(err26_b) v(err27_b) v(err28_b) v(err29_b) v(err30_b) v(err31_b)
+ v(wclk_b) v(xc.de) v(xc.do) v(xc.ee) v(xc.eo) v(xc.ck0) v(xc.ck180) v(xc.xd.clock0) v(xc.xd.clock180) v(rstn_c) v(vdd_c) i(vdd_c)
+ v(data0_c) v(data1_c) v(data2_c) v(data3_c) v(data4_c) v(data5_c) v(data6_c) v(data7_c) v(data8_c)
+ v(data9_c) v(data10_c) v(data11_c) v(data12_c) v(data13_c) v(data14_c) v(data15_c) v(data16_c)
+ v(data17_c) v(data18_c) v(data19_c) v(data20_c) v(data21_c) v(data22_c) v(data23_c) v(data24_c)
+ v(data25_c) v(data26_c) v(data27_c) v(data28_c) v(data29_c) v(data30_c) v(data31_c) v(err0_c)
+ v(err1_c) v(err2_c) v(err3_c) v(err4_c) v(err5_c) v(err6_c) v(err7_c) v(err8_c) v(err9_c)
+ v(err10_c) v(err11_c) v(err12_c) v(err13_c) v(err14_c) v(err15_c) v(err16_c) v(err17_c) v(err18_c)
+ v(err19_c) v(err20_c) v(err21_c) v(err22_c) v(err23_c) v(err24_c) v(err25_c) v(err26_c) v(err27_c)
+ v(err28_c) v(err29_c) v(err30_c) v(err31_c) v(wclk_c)

.control
* no operating point: the dynamic nodes start at zero and the reset and shifting flush them
tran 1p 8.3n 0 1p uic
set wr_singlescale
set wr_vecnames
wrdata deserializer_tb.txt all
let supply_a = -v(vdd_a)*i(vdd_a)
meas tran power_a avg supply_a from=3n to=8.3n
let power_a_uw = power_a*1e6
print power_a_uw
let supply_b = -v(vdd_b)*i(vdd_b)
meas tran power_b avg supply_b from=3n to=8.3n
let power_b_uw = power_b*1e6
print power_b_uw
let supply_c = -v(vdd_c)*i(vdd_c)
meas tran power_c avg supply_c from=3n to=8.3n
let power_c_uw = power_c*1e6
print power_c_uw
quit
.endc

.end
