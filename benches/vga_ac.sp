vga_ac: gain and bandwidth of the vga at every gain code
.param vdd=0.7 res_scale=1 cap_scale=1 wire_ff=0.15 wire_scale=1
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/vga.sp
.include ../circuits/vga_dac.sp
.include ../circuits/dfe_summer.sp
.include ../circuits/ctle.sp

vsup vdd 0 {vdd}
ivga vdd ibv 20u
idac vdd ibd 20u

vg0 gain0 0 0
vg1 gain1 0 0
vg2 gain2 0 0
vg3 gain3 0 0
vg4 gain4 0 0
vg5 gain5 0 0
xdac gain0 gain1 gain2 gain3 gain4 gain5 vcp vcn ibd vdd 0 vga_dac

* driven by the ctle at its lowest boost; gain is taken from the vga's own inputs
ictle vdd ibc 20u
vtp tp 0 dc 0.55 ac 0.5
vtn tn 0 dc 0.55 ac -0.5
xctle tp tn inp inn 0 0 0 ibc vdd 0 ctle
xvga inp inn outp outn vcp vcn ibv vdd 0 vga

* both summers load the vga, their taps idle
isume vdd ibse 20u
isumo vdd ibso 20u
xsume outp outn 0 vdd 0 vdd tap0 tap0 tap0 tap0 sep sen ibse vdd 0 dfe_summer
xsumo outp outn 0 vdd 0 vdd tap0 tap0 tap0 tap0 sop son ibso vdd 0 dfe_summer
cwp outp 0 {wire_ff*1f*wire_scale*cap_scale}
cwn outn 0 {wire_ff*1f*wire_scale*cap_scale}

.control
let vs = @vsup[dc]
let gain_db = vector(64)
let bw_ghz = vector(64)
let code = 1
while code < 64
  let bit = code
  let k = 0
  while k < 6
    let level = vs * (bit - 2 * floor(bit / 2))
    alter vg$&k dc = $&level
    let bit = floor(bit / 2)
    let k = k + 1
  end
  op
  set control = "vcp $&v(vcp) vcn $&v(vcn)"
  ac dec 40 1e8 1e11
  let g = vdb(outp, outn) - vdb(inp, inn)
  meas ac g_lf find g at=1e8
  let bw_level = g_lf - 3
  let f_3db = 0
  meas ac f_3db when g=bw_level fall=1
  set gain_val = "$&g_lf"
  set bw_val = "$&f_3db"
  setplot const
  let gain_db[code] = $gain_val
  let bw_ghz[code] = $bw_val / 1e9
  echo code $&code gain_db $gain_val f3db_hz $bw_val $control
  let code = code + 1
end

* lowest code whose gain is within 12 dB of the top code
let top = gain_db[63]
let low = 63
while low > 1
  if gain_db[low] > top - 12
    let low = low - 1
  else
    break
  end
end
let span = top - gain_db[low]
let bw_min = bw_ghz[low]
let code = low
while code < 64
  if bw_ghz[code] < bw_min
    let bw_min = bw_ghz[code]
  end
  let code = code + 1
end
echo span_codes $&low to 63
echo gain_top_db = $&top
echo gain_span_db = $&span
echo bw_min_ghz = $&bw_min
.endc
.end
