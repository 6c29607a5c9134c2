* ideal stand-ins with known answers: 3 mV offset, 2 mV a ref code, 30 ps to the even slicers, 25 ps to the odd

.subckt bias iref ibias_term ibias_ctle ibias_vga ibias_vgadac ibias_sume ibias_sumo ibias_tap1 ibias_tap2 ibias_refde ibias_refee ibias_refdo ibias_refeo vdd vss
Rref iref vss 10k
.ends bias

.subckt clock_buffer ckp ckn ck0 ck180 dck0 dck180 vdd vss
Rterm ckp ckn 100
Bc c vss V = 0.5 * tanh((v(ckp) - v(ckn)) * 100)
Teven c vss ce vss z0=50 td=30p
Rteven ce vss 50
Todd c vss co vss z0=50 td=25p
Rtodd co vss 50
B0 ck0 vss V = v(vdd) * (0.5 + v(ce))
B180 ck180 vss V = v(vdd) * (0.5 - v(co))
Bd0 dck0 vss V = v(ck0)
Bd180 dck180 vss V = v(ck180)
.ends clock_buffer

.subckt ref_dac code0 code1 code2 code3 code4 code5 code6 code7 refp refn ibias vdd vss
Rb ibias vss 10k
Bv val vss V = (v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3) + 16 * v(code4) + 32 * v(code5) + 64 * v(code6) - 128 * v(code7)) / v(vdd)
Bp refp vss V = 0.4 + 1m * v(val)
Bn refn vss V = 0.4 - 1m * v(val)
.ends ref_dac

* master-slave sampler: the master holds from the clock's rise through vdd/2, the slave passes it on while the clock is high
.subckt slicer inp inn refp refn clk q qb vdd vss params: clear_qb_fins=6
Bd d vss V = v(inp) - v(inn) - (v(refp) - v(refn)) - 3m
Bclkb clkb vss V = v(vdd) - v(clk)
Smaster d m clkb vss sample
Cm m vss 10f
Bbuffer mb vss V = v(m)
Sslave mb s clk vss sample
Cs s vss 10f
Bq q vss V = v(vdd) * (0.5 + 0.5 * tanh(v(s) * 1e5))
Bqb qb vss V = v(vdd) - v(q)
.model sample sw vt=0.35 vh=0 ron=10 roff=1e12
.ends slicer
