deserializer testbench, 7 GHz clocks and PRBS7 streams

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include circuits/deserializer.sp

.param vdd=0.7 res_scale=1 cap_scale=1 wire_ff=0.15 wire_scale=1
.temp 25

* supply and reset
Vvdd vdd 0 {vdd}
Vrstn rstn 0 PWL(0 0 0.43n 0 0.445n {vdd})

* clocks, 7 GHz with 15 ps edges
Vck0 ck0 0 PULSE(0 {vdd} 100p 15p 15p 56.43p 142.857p)
Vck180 ck180 0 PULSE({vdd} 0 100p 15p 15p 56.43p 142.857p)

* slicer outputs, 40 ps after their own clock edge
Vde de 0 PWL(
+ 0.00p 0 576.07p 0 591.07p {vdd} 718.93p {vdd} 733.93p 0 1004.64p 0
+ 1019.64p {vdd} 1147.50p {vdd} 1162.50p 0 1433.21p 0 1448.21p {vdd} 1718.93p {vdd}
+ 1733.93p 0 1861.79p 0 1876.79p {vdd} 2147.50p {vdd} 2162.50p 0 2290.36p 0
+ 2305.36p {vdd} 2433.21p {vdd} 2448.21p 0 2576.07p 0 2591.07p {vdd} 2861.79p {vdd}
+ 2876.79p 0 3004.64p 0 3019.64p {vdd} 3576.07p {vdd} 3591.07p 0 3718.93p 0
+ 3733.93p {vdd} 4004.64p {vdd} 4019.64p 0 4433.21p 0 4448.21p {vdd} 4718.93p {vdd}
+ 4733.93p 0 4861.79p 0 4876.79p {vdd} 5004.64p {vdd} 5019.64p 0 5290.36p 0
+ 5305.36p {vdd} 5433.21p {vdd} 5448.21p 0 5576.07p 0 5591.07p {vdd} 6004.64p {vdd}
+ 6019.64p 0 6147.50p 0 6162.50p {vdd} 6576.07p {vdd} 6591.07p 0 6861.79p 0
+ 6876.79p {vdd} 7147.50p {vdd} 7162.50p 0 7433.21p 0 7448.21p {vdd} 7576.07p {vdd}
+ 7591.07p 0 7718.93p 0 7733.93p {vdd} 7861.79p {vdd} 7876.79p 0 8004.64p 0
+ 8019.64p {vdd} 8147.50p {vdd} 8162.50p 0 8290.36p 0 8305.36p {vdd} 9290.36p {vdd}
+ 9305.36p 0 10147.50p 0 10162.50p {vdd} 10290.36p {vdd} 10305.36p 0 11004.64p 0
+ 11019.64p {vdd} 11290.36p {vdd} 11305.36p 0 11861.79p 0 11876.79p {vdd} 12004.64p {vdd}
+ 12019.64p 0 12147.50p 0 12162.50p {vdd} 12290.36p {vdd} 12305.36p 0 )

Vdo do 0 PWL(
+ 0.00p 0 1076.07p 0 1091.07p {vdd} 1218.93p {vdd} 1233.93p 0 1933.21p 0
+ 1948.21p {vdd} 2218.93p {vdd} 2233.93p 0 2790.36p 0 2805.36p {vdd} 2933.21p {vdd}
+ 2948.21p 0 3076.07p 0 3091.07p {vdd} 3218.93p {vdd} 3233.93p 0 3647.50p 0
+ 3662.50p {vdd} 4218.93p {vdd} 4233.93p 0 4504.64p 0 4519.64p {vdd} 4647.50p {vdd}
+ 4662.50p 0 5076.07p 0 5091.07p {vdd} 5218.93p {vdd} 5233.93p 0 5361.79p 0
+ 5376.79p {vdd} 5647.50p {vdd} 5662.50p 0 5933.21p 0 5948.21p {vdd} 6361.79p {vdd}
+ 6376.79p 0 6504.64p 0 6519.64p {vdd} 6647.50p {vdd} 6662.50p 0 6790.36p 0
+ 6805.36p {vdd} 6933.21p {vdd} 6948.21p 0 7218.93p 0 7233.93p {vdd} 7933.21p {vdd}
+ 7948.21p 0 8076.07p 0 8091.07p {vdd} 8218.93p {vdd} 8233.93p 0 8790.36p 0
+ 8805.36p {vdd} 9218.93p {vdd} 9233.93p 0 9647.50p 0 9662.50p {vdd} 9790.36p {vdd}
+ 9805.36p 0 10076.07p 0 10091.07p {vdd} 10218.93p {vdd} 10233.93p 0 10504.64p 0
+ 10519.64p {vdd} 10790.36p {vdd} 10805.36p 0 10933.21p 0 10948.21p {vdd} 11218.93p {vdd}
+ 11233.93p 0 11361.79p 0 11376.79p {vdd} 11504.64p {vdd} 11519.64p 0 11647.50p 0
+ 11662.50p {vdd} 11933.21p {vdd} 11948.21p 0 12076.07p 0 12091.07p {vdd} )

Vee ee 0 PWL(
+ 0.00p {vdd} 290.36p {vdd} 305.36p 0 576.07p 0 591.07p {vdd} 1147.50p {vdd}
+ 1162.50p 0 1290.36p 0 1305.36p {vdd} 1433.21p {vdd} 1448.21p 0 1576.07p 0
+ 1591.07p {vdd} 2004.64p {vdd} 2019.64p 0 2576.07p 0 2591.07p {vdd} 2861.79p {vdd}
+ 2876.79p 0 3004.64p 0 3019.64p {vdd} 3433.21p {vdd} 3448.21p 0 3576.07p 0
+ 3591.07p {vdd} 3718.93p {vdd} 3733.93p 0 4004.64p 0 4019.64p {vdd} 4290.36p {vdd}
+ 4305.36p 0 4718.93p 0 4733.93p {vdd} 4861.79p {vdd} 4876.79p 0 5004.64p 0
+ 5019.64p {vdd} 5147.50p {vdd} 5162.50p 0 5290.36p 0 5305.36p {vdd} 5576.07p {vdd}
+ 5591.07p 0 6290.36p 0 6305.36p {vdd} 6433.21p {vdd} 6448.21p 0 6576.07p 0
+ 6591.07p {vdd} 7147.50p {vdd} 7162.50p 0 7576.07p 0 7591.07p {vdd} 8004.64p {vdd}
+ 8019.64p 0 8147.50p 0 8162.50p {vdd} 8433.21p {vdd} 8448.21p 0 8576.07p 0
+ 8591.07p {vdd} 8861.79p {vdd} 8876.79p 0 9147.50p 0 9162.50p {vdd} 9290.36p {vdd}
+ 9305.36p 0 9576.07p 0 9591.07p {vdd} 9718.93p {vdd} 9733.93p 0 9861.79p 0
+ 9876.79p {vdd} 10004.64p {vdd} 10019.64p 0 10290.36p 0 10305.36p {vdd} 10433.21p {vdd}
+ 10448.21p 0 11004.64p 0 11019.64p {vdd} 11147.50p {vdd} 11162.50p 0 11433.21p 0
+ 11448.21p {vdd} 11861.79p {vdd} 11876.79p 0 12147.50p 0 12162.50p {vdd} 12290.36p {vdd}
+ 12305.36p 0 )

Veo eo 0 PWL(
+ 0.00p 0 504.64p 0 519.64p {vdd} 647.50p {vdd} 662.50p 0 790.36p 0
+ 805.36p {vdd} 933.21p {vdd} 948.21p 0 1218.93p 0 1233.93p {vdd} 1361.79p {vdd}
+ 1376.79p 0 1933.21p 0 1948.21p {vdd} 2076.07p {vdd} 2091.07p 0 2361.79p 0
+ 2376.79p {vdd} 2790.36p {vdd} 2805.36p 0 3076.07p 0 3091.07p {vdd} 3218.93p {vdd}
+ 3233.93p 0 3361.79p 0 3376.79p {vdd} 3647.50p {vdd} 3662.50p 0 3790.36p 0
+ 3805.36p {vdd} 3933.21p {vdd} 3948.21p 0 4361.79p 0 4376.79p {vdd} 4504.64p {vdd}
+ 4519.64p 0 4933.21p 0 4948.21p {vdd} 5218.93p {vdd} 5233.93p 0 5504.64p 0
+ 5519.64p {vdd} 5790.36p {vdd} 5805.36p 0 5933.21p 0 5948.21p {vdd} 6076.07p {vdd}
+ 6091.07p 0 6218.93p 0 6233.93p {vdd} 6361.79p {vdd} 6376.79p 0 6504.64p 0
+ 6519.64p {vdd} 6647.50p {vdd} 6662.50p 0 7647.50p 0 7662.50p {vdd} 8504.64p {vdd}
+ 8519.64p 0 8647.50p 0 8662.50p {vdd} 9361.79p {vdd} 9376.79p 0 9647.50p 0
+ 9662.50p {vdd} 10218.93p {vdd} 10233.93p 0 10361.79p 0 10376.79p {vdd} 10504.64p {vdd}
+ 10519.64p 0 10647.50p 0 10662.50p {vdd} 11076.07p {vdd} 11091.07p 0 11647.50p 0
+ 11662.50p {vdd} 11933.21p {vdd} 11948.21p 0 12076.07p 0 12091.07p {vdd} )

X1 de do ee eo ck0 ck180 rstn data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 data16 data17 data18 data19 data20 data21 data22 data23 data24 data25 data26 data27 data28 data29 data30 data31 err0 err1 err2 err3 err4 err5 err6 err7 err8 err9 err10 err11 err12 err13 err14 err15 err16 err17 err18 err19 err20 err21 err22 err23 err24 err25 err26 err27 err28 err29 err30 err31 wclk vdd 0 deserializer

* output loads
Cl_data0 data0 0 1f
Cl_data1 data1 0 1f
Cl_data2 data2 0 1f
Cl_data3 data3 0 1f
Cl_data4 data4 0 1f
Cl_data5 data5 0 1f
Cl_data6 data6 0 1f
Cl_data7 data7 0 1f
Cl_data8 data8 0 1f
Cl_data9 data9 0 1f
Cl_data10 data10 0 1f
Cl_data11 data11 0 1f
Cl_data12 data12 0 1f
Cl_data13 data13 0 1f
Cl_data14 data14 0 1f
Cl_data15 data15 0 1f
Cl_data16 data16 0 1f
Cl_data17 data17 0 1f
Cl_data18 data18 0 1f
Cl_data19 data19 0 1f
Cl_data20 data20 0 1f
Cl_data21 data21 0 1f
Cl_data22 data22 0 1f
Cl_data23 data23 0 1f
Cl_data24 data24 0 1f
Cl_data25 data25 0 1f
Cl_data26 data26 0 1f
Cl_data27 data27 0 1f
Cl_data28 data28 0 1f
Cl_data29 data29 0 1f
Cl_data30 data30 0 1f
Cl_data31 data31 0 1f
Cl_err0 err0 0 1f
Cl_err1 err1 0 1f
Cl_err2 err2 0 1f
Cl_err3 err3 0 1f
Cl_err4 err4 0 1f
Cl_err5 err5 0 1f
Cl_err6 err6 0 1f
Cl_err7 err7 0 1f
Cl_err8 err8 0 1f
Cl_err9 err9 0 1f
Cl_err10 err10 0 1f
Cl_err11 err11 0 1f
Cl_err12 err12 0 1f
Cl_err13 err13 0 1f
Cl_err14 err14 0 1f
Cl_err15 err15 0 1f
Cl_err16 err16 0 1f
Cl_err17 err17 0 1f
Cl_err18 err18 0 1f
Cl_err19 err19 0 1f
Cl_err20 err20 0 1f
Cl_err21 err21 0 1f
Cl_err22 err22 0 1f
Cl_err23 err23 0 1f
Cl_err24 err24 0 1f
Cl_err25 err25 0 1f
Cl_err26 err26 0 1f
Cl_err27 err27 0 1f
Cl_err28 err28 0 1f
Cl_err29 err29 0 1f
Cl_err30 err30 0 1f
Cl_err31 err31 0 1f
Cl_wclk wclk 0 1f

.control
set wr_singlescale
set wr_vecnames
save v(wclk) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9) v(data10) v(data11) v(data12) v(data13) v(data14) v(data15) v(data16) v(data17) v(data18) v(data19) v(data20) v(data21) v(data22) v(data23) v(data24) v(data25) v(data26) v(data27) v(data28) v(data29) v(data30) v(data31) v(err0) v(err1) v(err2) v(err3) v(err4) v(err5) v(err6) v(err7) v(err8) v(err9) v(err10) v(err11) v(err12) v(err13) v(err14) v(err15) v(err16) v(err17) v(err18) v(err19) v(err20) v(err21) v(err22) v(err23) v(err24) v(err25) v(err26) v(err27) v(err28) v(err29) v(err30) v(err31) v(ck0) v(ck180) v(de) v(do) v(ee) v(eo) v(vdd) i(vvdd) v(x1.clock0) v(x1.clock180)
* the operating point of this netlist diverges to NaN in every stepping mode,
* so the run starts from zero node voltages and the reset flushes that state
tran 1p 12n 0 1p uic
wrdata deserializer_tb.txt v(wclk) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9) v(data10) v(data11) v(data12) v(data13) v(data14) v(data15) v(data16) v(data17) v(data18) v(data19) v(data20) v(data21) v(data22) v(data23) v(data24) v(data25) v(data26) v(data27) v(data28) v(data29) v(data30) v(data31) v(err0) v(err1) v(err2) v(err3) v(err4) v(err5) v(err6) v(err7) v(err8) v(err9) v(err10) v(err11) v(err12) v(err13) v(err14) v(err15) v(err16) v(err17) v(err18) v(err19) v(err20) v(err21) v(err22) v(err23) v(err24) v(err25) v(err26) v(err27) v(err28) v(err29) v(err30) v(err31) v(ck0) v(ck180) v(de) v(do) v(ee) v(eo) v(vdd) i(vvdd) v(x1.clock0) v(x1.clock180)
quit
.endc

.end
