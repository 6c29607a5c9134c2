vga_split: bandwidth across the quad current split, with and without re
.param vdd=0.7 res_scale=1 cap_scale=1 wire_ff=0.15 wire_scale=1
.temp 27
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/vga.sp

* the same cell with every re shorted
.subckt vga_nore inp inn outp outn vcp vcn ibias vdd vss
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=2
Ntail tail ibias vss vss nmos_lvt l=20n nfin=185

Nsp a inp tail vss nmos_lvt l=20n nfin=200
Nsn b inn tail vss nmos_lvt l=20n nfin=200

Nqa1 outn vcp sa1 vss nmos_lvt l=20n nfin=192
Nqa2 outp vcn sa2 vss nmos_lvt l=20n nfin=192
Nqb1 outp vcp sb1 vss nmos_lvt l=20n nfin=192
Nqb2 outn vcn sb2 vss nmos_lvt l=20n nfin=192
Rea1 a sa1 1m
Rea2 a sa2 1m
Reb1 b sb1 1m
Reb2 b sb2 1m

Rlp vdd outp {190*res_scale}
Rln vdd outn {190*res_scale}

Cw_tail tail vss {wire_ff*1f*wire_scale*cap_scale}
Cw_a a vss {wire_ff*1f*wire_scale*cap_scale}
Cw_b b vss {wire_ff*1f*wire_scale*cap_scale}
Cw_sa1 sa1 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_sa2 sa2 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_sb1 sb1 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_sb2 sb2 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_outp outp vss {wire_ff*1f*wire_scale*cap_scale}
Cw_outn outn vss {wire_ff*1f*wire_scale*cap_scale}
.ends vga_nore

vsup vdd 0 {vdd}
ire vdd ibre 20u
inore vdd ibnore 20u

* control pair swept about a fixed common mode
vcp vcp 0 0.6
vcn vcn 0 0.6

vinp inp 0 dc 0.48 ac 0.5
vinn inn 0 dc 0.48 ac -0.5
xre inp inn outp outn vcp vcn ibre vdd 0 vga
xnore inp inn outp0 outn0 vcp vcn ibnore vdd 0 vga_nore
cloadp outp 0 {15f*cap_scale}
cloadn outn 0 {15f*cap_scale}
cloadp0 outp0 0 {15f*cap_scale}
cloadn0 outn0 0 {15f*cap_scale}

.control
let vcm = 0.6
let step = 0
while step <= 20
  let delta = 0.015 * step
  let vpos = vcm + delta / 2
  let vneg = vcm - delta / 2
  alter vcp dc = $&vpos
  alter vcn dc = $&vneg
  op
  let split_re = @r.xre.rea1[i] / (@r.xre.rea1[i] + @r.xre.rea2[i])
  let split_nore = @r.xnore.rea1[i] / (@r.xnore.rea1[i] + @r.xnore.rea2[i])
  set splits = "split_re $&split_re split_nore $&split_nore"
  ac dec 40 1e8 1e11
  let g = vdb(outp, outn)
  let g0 = vdb(outp0, outn0)
  let ph = cph(v(outp) - v(outn))
  let ph0 = cph(v(outp0) - v(outn0))
  meas ac gain_re find g at=1e8
  meas ac gain_nore find g0 at=1e8
  meas ac phase_re find ph at=1e9
  meas ac phase_nore find ph0 at=1e9
  let level_re = gain_re - 3
  let level_nore = gain_nore - 3
  let bw_re = 0
  let bw_nore = 0
  meas ac bw_re when g=level_re fall=1
  meas ac bw_nore when g0=level_nore fall=1
  let delay_re = -phase_re / (2 * pi * 1e9) * 1e12
  let delay_nore = -phase_nore / (2 * pi * 1e9) * 1e12
  echo delta $&delta $splits gain_re $&gain_re gain_nore $&gain_nore bw_re_ghz $&bw_re bw_nore_ghz $&bw_nore delay_re_ps $&delay_re delay_nore_ps $&delay_nore
  setplot const
  let step = step + 1
end
.endc
.end
