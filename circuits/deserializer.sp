* junction area and perimeter per fin, contacted and shared
* the kit's cards set no cjs or cjsws, so bsim-cmg's defaults give about 0.055 fF a fin
.param jarea=1.458e-15 jper=108n jarea_shared=0.729e-15 jper_shared=54n

* c2mos flop on the rising edge of clk
* inner stack nodes are shared diffusion and carry no wire
.subckt des_flop d q clk clkb vdd vss
Nmp1 mp d vdd vdd pmos_lvt l=20n nfin=1 asej={jarea} adej={jarea_shared} psej={jper} pdej={jper_shared}
Nmp2 m clk mp vdd pmos_lvt l=20n nfin=1 asej={jarea_shared} adej={jarea} psej={jper_shared} pdej={jper}
Nmn2 m clkb mn vss nmos_lvt l=20n nfin=1 asej={jarea_shared} adej={jarea} psej={jper_shared} pdej={jper}
Nmn1 mn d vss vss nmos_lvt l=20n nfin=1 asej={jarea} adej={jarea_shared} psej={jper} pdej={jper_shared}
* 2-fin slave: it also writes a word latch through a one-fin transmission gate
Nsp1 sp m vdd vdd pmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea_shared} psej={2*jper} pdej={2*jper_shared}
Nsp2 q clkb sp vdd pmos_lvt l=20n nfin=2 asej={2*jarea_shared} adej={2*jarea} psej={2*jper_shared} pdej={2*jper}
Nsn2 q clk sn vss nmos_lvt l=20n nfin=2 asej={2*jarea_shared} adej={2*jarea} psej={2*jper_shared} pdej={2*jper}
Nsn1 sn m vss vss nmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea_shared} psej={2*jper} pdej={2*jper_shared}
Cw_m m vss {wire_ff*1f*wire_scale*cap_scale}
Cw_q q vss {wire_ff*1f*wire_scale*cap_scale}
.ends des_flop

* c2mos flop with a synchronous clear
.subckt des_clear_flop d rsn q clk clkb vdd vss
Nmpd mp d vdd vdd pmos_lvt l=20n nfin=1 asej={jarea} adej={jarea_shared} psej={jper} pdej={jper_shared}
Nmpr mp rsn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea} adej={jarea_shared} psej={jper} pdej={jper_shared}
Nmpc m clk mp vdd pmos_lvt l=20n nfin=1 asej={jarea_shared} adej={jarea} psej={jper_shared} pdej={jper}
Nmnc m clkb mn1 vss nmos_lvt l=20n nfin=1 asej={jarea_shared} adej={jarea} psej={jper_shared} pdej={jper}
Nmnd mn1 d mn2 vss nmos_lvt l=20n nfin=1 asej={jarea_shared} adej={jarea_shared} psej={jper_shared} pdej={jper_shared}
Nmnr mn2 rsn vss vss nmos_lvt l=20n nfin=1 asej={jarea} adej={jarea_shared} psej={jper} pdej={jper_shared}
Nsp1 sp m vdd vdd pmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea_shared} psej={2*jper} pdej={2*jper_shared}
Nsp2 q clkb sp vdd pmos_lvt l=20n nfin=2 asej={2*jarea_shared} adej={2*jarea} psej={2*jper_shared} pdej={2*jper}
Nsn2 q clk sn vss nmos_lvt l=20n nfin=2 asej={2*jarea_shared} adej={2*jarea} psej={2*jper_shared} pdej={2*jper}
Nsn1 sn m vss vss nmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea_shared} psej={2*jper} pdej={2*jper_shared}
Cw_m m vss {wire_ff*1f*wire_scale*cap_scale}
Cw_q q vss {wire_ff*1f*wire_scale*cap_scale}
.ends des_clear_flop

* word latch, inverting, kept while load is low
* the loop closes through y, so it settles without waiting for the output's load
.subckt des_word_latch s w load loadb vdd vss
Ntn x load s vss nmos_lvt l=20n nfin=1 asej={jarea} adej={jarea} psej={jper} pdej={jper}
Ntp x loadb s vdd pmos_lvt l=20n nfin=1 asej={jarea} adej={jarea} psej={jper} pdej={jper}
Nkp y x vdd vdd pmos_lvt l=20n nfin=1 asej={jarea} adej={jarea} psej={jper} pdej={jper}
Nkn y x vss vss nmos_lvt l=20n nfin=1 asej={jarea} adej={jarea} psej={jper} pdej={jper}
Nfp1 fp y vdd vdd pmos_lvt l=20n nfin=1 asej={jarea} adej={jarea_shared} psej={jper} pdej={jper_shared}
Nfp2 x load fp vdd pmos_lvt l=20n nfin=1 asej={jarea_shared} adej={jarea} psej={jper_shared} pdej={jper}
Nfn2 x loadb fn vss nmos_lvt l=20n nfin=1 asej={jarea_shared} adej={jarea} psej={jper_shared} pdej={jper}
Nfn1 fn y vss vss nmos_lvt l=20n nfin=1 asej={jarea} adej={jarea_shared} psej={jper} pdej={jper_shared}
Nop w x vdd vdd pmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea} psej={2*jper} pdej={2*jper}
Non w x vss vss nmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea} psej={2*jper} pdej={2*jper}
Cw_x x vss {wire_ff*1f*wire_scale*cap_scale}
Cw_y y vss {wire_ff*1f*wire_scale*cap_scale}
Cw_w w vss {wire_ff*1f*wire_scale*cap_scale}
.ends des_word_latch

* retiming latch, inverting, open while clk is low
* it takes the place of a retiming flop, whose slave would be open in the same phase as the first shift
* stage, and of the stream's input inverter
* 1 fin: two fins moved its setup by less than 0.5 ps, the clock edge sets it
.subckt des_retime d q clk clkb vdd vss
Nrp1 rp d vdd vdd pmos_lvt l=20n nfin=1 asej={jarea} adej={jarea_shared} psej={jper} pdej={jper_shared}
Nrp2 q clk rp vdd pmos_lvt l=20n nfin=1 asej={jarea_shared} adej={jarea} psej={jper_shared} pdej={jper}
Nrn2 q clkb rn vss nmos_lvt l=20n nfin=1 asej={jarea_shared} adej={jarea} psej={jper_shared} pdej={jper}
Nrn1 rn d vss vss nmos_lvt l=20n nfin=1 asej={jarea} adej={jarea_shared} psej={jper} pdej={jper_shared}
Cw_q q vss {wire_ff*1f*wire_scale*cap_scale}
.ends des_retime

* bit slice
.subckt des_slice d q w clk clkb load loadb vdd vss
Xshift d q clk clkb vdd vss des_flop
Xword q w load loadb vdd vss des_word_latch
.ends des_slice

* one stream, w0 the earliest bit
* it takes the retimed complement, so the shift register holds inverted bits and the word latches restore them
.subckt des_stream in w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 clk clkb load loadb vdd vss
X0 in s0 w15 clk clkb load loadb vdd vss des_slice
X1 s0 s1 w14 clk clkb load loadb vdd vss des_slice
X2 s1 s2 w13 clk clkb load loadb vdd vss des_slice
X3 s2 s3 w12 clk clkb load loadb vdd vss des_slice
X4 s3 s4 w11 clk clkb load loadb vdd vss des_slice
X5 s4 s5 w10 clk clkb load loadb vdd vss des_slice
X6 s5 s6 w9 clk clkb load loadb vdd vss des_slice
X7 s6 s7 w8 clk clkb load loadb vdd vss des_slice
X8 s7 s8 w7 clk clkb load loadb vdd vss des_slice
X9 s8 s9 w6 clk clkb load loadb vdd vss des_slice
X10 s9 s10 w5 clk clkb load loadb vdd vss des_slice
X11 s10 s11 w4 clk clkb load loadb vdd vss des_slice
X12 s11 s12 w3 clk clkb load loadb vdd vss des_slice
X13 s12 s13 w2 clk clkb load loadb vdd vss des_slice
X14 s13 s14 w1 clk clkb load loadb vdd vss des_slice
X15 s14 s15 w0 clk clkb load loadb vdd vss des_slice
.ends des_stream

* johnson counter, 16 states
.subckt des_counter rsn c6 c7b clk clkb vdd vss
Nfbp c7b c7 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea} adej={jarea} psej={jper} pdej={jper}
Nfbn c7b c7 vss vss nmos_lvt l=20n nfin=1 asej={jarea} adej={jarea} psej={jper} pdej={jper}
Cw_c7b c7b vss {wire_ff*1f*wire_scale*cap_scale}
X0 c7b rsn c0 clk clkb vdd vss des_clear_flop
X1 c0 rsn c1 clk clkb vdd vss des_clear_flop
X2 c1 rsn c2 clk clkb vdd vss des_clear_flop
X3 c2 rsn c3 clk clkb vdd vss des_clear_flop
X4 c3 rsn c4 clk clkb vdd vss des_clear_flop
X5 c4 rsn c5 clk clkb vdd vss des_clear_flop
X6 c5 rsn c6 clk clkb vdd vss des_clear_flop
X7 c6 rsn c7 clk clkb vdd vss des_clear_flop
.ends des_counter

* reset synchroniser
.subckt des_reset_sync rstn rsn clk clkb vdd vss
X1 rstn first clk clkb vdd vss des_flop
X2 first rsn clk clkb vdd vss des_flop
.ends des_reset_sync

.subckt deserializer de do ee eo ck0 ck180 rstn data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 data16 data17 data18 data19 data20 data21 data22 data23 data24 data25 data26 data27 data28 data29 data30 data31 err0 err1 err2 err3 err4 err5 err6 err7 err8 err9 err10 err11 err12 err13 err14 err15 err16 err17 err18 err19 err20 err21 err22 err23 err24 err25 err26 err27 err28 err29 err30 err31 wclk vdd vss

* clock drivers
Nck0ap clock0_mid ck0 vdd vdd pmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}
Nck0an clock0_mid ck0 vss vss nmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}
* 40 fins: about 240 gate fins and the long net
Nck0bp clock0 clock0_mid vdd vdd pmos_lvt l=20n nfin=40 asej={40*jarea} adej={40*jarea} psej={40*jper} pdej={40*jper}
Nck0bn clock0 clock0_mid vss vss nmos_lvt l=20n nfin=40 asej={40*jarea} adej={40*jarea} psej={40*jper} pdej={40*jper}
Nck180ap clock180_mid ck180 vdd vdd pmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}
Nck180an clock180_mid ck180 vss vss nmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}
Nck180bp clock180 clock180_mid vdd vdd pmos_lvt l=20n nfin=40 asej={40*jarea} adej={40*jarea} psej={40*jper} pdej={40*jper}
Nck180bn clock180 clock180_mid vss vss nmos_lvt l=20n nfin=40 asej={40*jarea} adej={40*jarea} psej={40*jper} pdej={40*jper}
Cw_clock0_mid clock0_mid vss {wire_ff*1f*wire_scale*cap_scale}
Cw_clock180_mid clock180_mid vss {wire_ff*1f*wire_scale*cap_scale}
* each clock runs along the four stream rows, about 45 um at 0.2 fF/um
Clong_clock0 clock0 vss {9*1f*wire_scale*cap_scale}
Clong_clock180 clock180 vss {9*1f*wire_scale*cap_scale}

* reset and word counter
Xsync rstn rsn clock0 clock180 vdd vss des_reset_sync
Xcount rsn c6 c7b clock0 clock180 vdd vss des_counter

* even load window, clock180 high in state 8
* state 7 (c6 and not c7) retimed to clock0, so that the enable moves only while clock180 is low
Xeven c6 c7b even_state clock0 clock180 vdd vss des_clear_flop
Nebap even_enable_b even_state vdd vdd pmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
Neban even_enable_b even_state vss vss nmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
Nebbp even_enable even_enable_b vdd vdd pmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea} psej={8*jper} pdej={8*jper}
Nebbn even_enable even_enable_b vss vss nmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea} psej={8*jper} pdej={8*jper}
Cw_even_enable_b even_enable_b vss {wire_ff*1f*wire_scale*cap_scale}
Cw_even_enable even_enable vss {wire_ff*1f*wire_scale*cap_scale}
Nleap1 even_open_b clock180 vdd vdd pmos_lvt l=20n nfin=6 asej={6*jarea} adej={6*jarea} psej={6*jper} pdej={6*jper}
Nleap2 even_open_b even_enable vdd vdd pmos_lvt l=20n nfin=6 asej={6*jarea} adej={6*jarea} psej={6*jper} pdej={6*jper}
Nlean1 even_open_b clock180 lea vss nmos_lvt l=20n nfin=6 asej={6*jarea_shared} adej={6*jarea} psej={6*jper_shared} pdej={6*jper}
Nlean2 lea even_enable vss vss nmos_lvt l=20n nfin=6 asej={6*jarea} adej={6*jarea_shared} psej={6*jper} pdej={6*jper_shared}
Nlebp1 leb clock0 vdd vdd pmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea_shared} psej={10*jper} pdej={10*jper_shared}
Nlebp2 even_open even_enable_b leb vdd pmos_lvt l=20n nfin=10 asej={10*jarea_shared} adej={10*jarea} psej={10*jper_shared} pdej={10*jper}
Nlebn1 even_open clock0 vss vss nmos_lvt l=20n nfin=5 asej={5*jarea} adej={5*jarea} psej={5*jper} pdej={5*jper}
Nlebn2 even_open even_enable_b vss vss nmos_lvt l=20n nfin=5 asej={5*jarea} adej={5*jarea} psej={5*jper} pdej={5*jper}
Cw_even_open_b even_open_b vss {wire_ff*1f*wire_scale*cap_scale}
Cw_even_open even_open vss {wire_ff*1f*wire_scale*cap_scale}
* 24 fins: 64 gate fins and the long net, a full swing within the clock phase at ss
Nlecp load_even even_open_b vdd vdd pmos_lvt l=20n nfin=24 asej={24*jarea} adej={24*jarea} psej={24*jper} pdej={24*jper}
Nlecn load_even even_open_b vss vss nmos_lvt l=20n nfin=24 asej={24*jarea} adej={24*jarea} psej={24*jper} pdej={24*jper}
Nledp load_even_b even_open vdd vdd pmos_lvt l=20n nfin=24 asej={24*jarea} adej={24*jarea} psej={24*jper} pdej={24*jper}
Nledn load_even_b even_open vss vss nmos_lvt l=20n nfin=24 asej={24*jarea} adej={24*jarea} psej={24*jper} pdej={24*jper}

* odd load window, the clock0 high phase after it
* the even state retimed to clock180, so that the enable moves only while clock0 is low
Xodd even_state odd_state clock180 clock0 vdd vss des_flop
Nobap odd_enable_b odd_state vdd vdd pmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
Noban odd_enable_b odd_state vss vss nmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
Nobbp odd_enable odd_enable_b vdd vdd pmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea} psej={8*jper} pdej={8*jper}
Nobbn odd_enable odd_enable_b vss vss nmos_lvt l=20n nfin=8 asej={8*jarea} adej={8*jarea} psej={8*jper} pdej={8*jper}
Cw_odd_enable_b odd_enable_b vss {wire_ff*1f*wire_scale*cap_scale}
Cw_odd_enable odd_enable vss {wire_ff*1f*wire_scale*cap_scale}
Nloap1 odd_open_b clock0 vdd vdd pmos_lvt l=20n nfin=6 asej={6*jarea} adej={6*jarea} psej={6*jper} pdej={6*jper}
Nloap2 odd_open_b odd_enable vdd vdd pmos_lvt l=20n nfin=6 asej={6*jarea} adej={6*jarea} psej={6*jper} pdej={6*jper}
Nloan1 odd_open_b clock0 loa vss nmos_lvt l=20n nfin=6 asej={6*jarea_shared} adej={6*jarea} psej={6*jper_shared} pdej={6*jper}
Nloan2 loa odd_enable vss vss nmos_lvt l=20n nfin=6 asej={6*jarea} adej={6*jarea_shared} psej={6*jper} pdej={6*jper_shared}
Nlobp1 lob clock180 vdd vdd pmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea_shared} psej={10*jper} pdej={10*jper_shared}
Nlobp2 odd_open odd_enable_b lob vdd pmos_lvt l=20n nfin=10 asej={10*jarea_shared} adej={10*jarea} psej={10*jper_shared} pdej={10*jper}
Nlobn1 odd_open clock180 vss vss nmos_lvt l=20n nfin=5 asej={5*jarea} adej={5*jarea} psej={5*jper} pdej={5*jper}
Nlobn2 odd_open odd_enable_b vss vss nmos_lvt l=20n nfin=5 asej={5*jarea} adej={5*jarea} psej={5*jper} pdej={5*jper}
Cw_odd_open_b odd_open_b vss {wire_ff*1f*wire_scale*cap_scale}
Cw_odd_open odd_open vss {wire_ff*1f*wire_scale*cap_scale}
Nlocp load_odd odd_open_b vdd vdd pmos_lvt l=20n nfin=24 asej={24*jarea} adej={24*jarea} psej={24*jper} pdej={24*jper}
Nlocn load_odd odd_open_b vss vss nmos_lvt l=20n nfin=24 asej={24*jarea} adej={24*jarea} psej={24*jper} pdej={24*jper}
Nlodp load_odd_b odd_open vdd vdd pmos_lvt l=20n nfin=24 asej={24*jarea} adej={24*jarea} psej={24*jper} pdej={24*jper}
Nlodn load_odd_b odd_open vss vss nmos_lvt l=20n nfin=24 asej={24*jarea} adej={24*jarea} psej={24*jper} pdej={24*jper}

* each load net runs along the two rows of its half, about 23 um at 0.2 fF/um
Clong_load_even load_even vss {4.6*1f*wire_scale*cap_scale}
Clong_load_even_b load_even_b vss {4.6*1f*wire_scale*cap_scale}
Clong_load_odd load_odd vss {4.6*1f*wire_scale*cap_scale}
Clong_load_odd_b load_odd_b vss {4.6*1f*wire_scale*cap_scale}

* word clock, falling as state 8 begins
Nwap wclk_mid c7b vdd vdd pmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea} psej={2*jper} pdej={2*jper}
Nwan wclk_mid c7b vss vss nmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea} psej={2*jper} pdej={2*jper}
Nwbp wclk wclk_mid vdd vdd pmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
Nwbn wclk wclk_mid vss vss nmos_lvt l=20n nfin=4 asej={4*jarea} adej={4*jarea} psej={4*jper} pdej={4*jper}
Cw_wclk_mid wclk_mid vss {wire_ff*1f*wire_scale*cap_scale}
Cw_wclk wclk vss {wire_ff*1f*wire_scale*cap_scale}

* retiming on each half's own clock
* a decision is taken a full cycle after its slicer's clock edge because an error slicer near its threshold
* resolves late, and the data pass the same stage so that data[i] and err[i] stay one bit
* the retimed nets carry the complement
Xretime_de de retimed_de clock0 clock180 vdd vss des_retime
Xretime_ee ee retimed_ee clock0 clock180 vdd vss des_retime
Xretime_do do retimed_do clock180 clock0 vdd vss des_retime
Xretime_eo eo retimed_eo clock180 clock0 vdd vss des_retime

* streams
* each half shifts on the other half's clock, half a cycle after its retiming latch has shut
Xde retimed_de data0 data2 data4 data6 data8 data10 data12 data14 data16 data18 data20 data22 data24 data26 data28 data30 clock180 clock0 load_even load_even_b vdd vss des_stream
Xee retimed_ee err0 err2 err4 err6 err8 err10 err12 err14 err16 err18 err20 err22 err24 err26 err28 err30 clock180 clock0 load_even load_even_b vdd vss des_stream
Xdo retimed_do data1 data3 data5 data7 data9 data11 data13 data15 data17 data19 data21 data23 data25 data27 data29 data31 clock0 clock180 load_odd load_odd_b vdd vss des_stream
Xeo retimed_eo err1 err3 err5 err7 err9 err11 err13 err15 err17 err19 err21 err23 err25 err27 err29 err31 clock0 clock180 load_odd load_odd_b vdd vss des_stream

.ends deserializer
