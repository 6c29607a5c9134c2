vga_ac: gain and bandwidth of the vga at every gain code
.include ../circuits/vga.sp
.include ../circuits/vga_dac.sp
.include ../circuits/dfe_summer.sp
.include ../circuits/ctle.sp
.include ../circuits/bias.sp

vsup vdd 0 {vdd}
iref vdd iref 50u
xbias iref ibt ibc ibv ibd ibse ibso ibh1 ibh2 ibrde ibree ibrdo ibreo vdd 0 bias

vg0 gain0 0 0
vg1 gain1 0 0
vg2 gain2 0 0
vg3 gain3 0 0
vg4 gain4 0 0
vg5 gain5 0 0
xdac gain0 gain1 gain2 gain3 gain4 gain5 vcp vcn ibd vdd 0 vga_dac

* driven by the ctle at its lowest boost; gain is taken from the vga's own inputs
vtp tp 0 dc 0.55 ac 0.5
vtn tn 0 dc 0.55 ac -0.5
xctle tp tn inp inn 0 0 0 ibc vdd 0 ctle
xvga inp inn outp outn vcp vcn ibv vdd 0 vga

* both summers load the vga, their taps idle
xsume outp outn 0 vdd 0 vdd tap0 tap0 tap0 tap0 sep sen ibse vdd 0 dfe_summer
xsumo outp outn 0 vdd 0 vdd tap0 tap0 tap0 tap0 sop son ibso vdd 0 dfe_summer
* vga outputs to both summers, the lane's long-net estimate of 17 um at 0.2 fF/um
clp outp 0 {3.4*1f*wire_scale*cap_scale}
cln outn 0 {3.4*1f*wire_scale*cap_scale}

.control
* a node named like any vector here would shadow it after op and ac
set wr_singlescale
set wr_vecnames
let vs = @vsup[dc]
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
  echo code $&code vcp $&v(vcp) vcn $&v(vcn)
  ac dec 40 1e8 1e11
  set number = "$&code"
  wrdata vga_ac_{$number}.txt v(outp) v(outn) v(inp) v(inn)
  setplot const
  let code = code + 1
end

* top code at the lane's full input peak
* the ctle's input offset is rescaled until the vga's own inputs sit 50 mV apart, since the ctle's gain follows the corner
foreach index 0 1 2 3 4 5
  alter vg$index dc = $&vs
end
let peak = 0.05
let offset = peak
let tp_dc = @vtp[dc]
let tn_dc = @vtn[dc]
let step = 0
while step < 7
  let high = tp_dc + offset / 2
  let low = tn_dc - offset / 2
  alter vtp dc = $&high
  alter vtn dc = $&low
  op
  let reached = v(inp) - v(inn)
  set reached = "$&reached"
  setplot const
  let offset = offset * peak / $reached
  let step = step + 1
end
let high = tp_dc + offset / 2
let low = tn_dc - offset / 2
alter vtp dc = $&high
alter vtn dc = $&low
op

* tail drain levels and saturation voltages at the peak
let reached = v(inp) - v(inn)
let ctlep = @n.xctle.ntailp[vdssat]
let ctlen = @n.xctle.ntailn[vdssat]
let vgatail = @n.xvga.ntail[vdssat]
let summereven = @n.xsume.ntail[vdssat]
let summerodd = @n.xsumo.ntail[vdssat]
echo offset $&offset > vga_ac_peak_op.txt
echo input $&reached >> vga_ac_peak_op.txt
echo xctle.ntailp $&v(xctle.srcp) $&ctlep >> vga_ac_peak_op.txt
echo xctle.ntailn $&v(xctle.srcn) $&ctlen >> vga_ac_peak_op.txt
echo xvga.ntail $&v(xvga.tail) $&vgatail >> vga_ac_peak_op.txt
echo xsume.ntail $&v(xsume.src) $&summereven >> vga_ac_peak_op.txt
echo xsumo.ntail $&v(xsumo.src) $&summerodd >> vga_ac_peak_op.txt
ac dec 40 1e8 1e11
wrdata vga_ac_peak.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
