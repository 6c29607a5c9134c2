vga_ac: differential gain of 1.4 code/63 with one pole, 50 GHz except at codes 10, 20 and 40
.param first_ghz=30 second_ghz=35 cload=10f knee=0.1
vsup vdd 0 0.7

vg0 gain0 0 0
vg1 gain1 0 0
vg2 gain2 0 0
vg3 gain3 0 0
vg4 gain4 0 0
vg5 gain5 0 0
bword word 0 v={(v(gain0) + 2*v(gain1) + 4*v(gain2) + 8*v(gain3) + 16*v(gain4) + 32*v(gain5))/v(vdd)}
bcp vcp 0 v={0.5 + 1m*v(word)}
bcn vcn 0 v={0.5 - 1m*v(word)}

* pole in GHz, code 10 below the 12 dB span
bpole pole 0 v={abs(v(word) - 20) < 0.5 ? first_ghz : abs(v(word) - 40) < 0.5 ? second_ghz : abs(v(word) - 10) < 0.5 ? 10 : 50}

* front stage: 0.6o + o^3 differential for an offset o between tp and tn
vtp tp 0 dc 0 ac 0.5
vtn tn 0 dc 0 ac -0.5
bip inp 0 v={0.6*v(tp) + 4*v(tp)*v(tp)*v(tp)}
bin inn 0 v={0.6*v(tn) + 4*v(tn)*v(tn)*v(tn)}

* output current follows knee*tanh(vd/knee), so the small-signal gain falls by cosh^2(vd/knee)
bgp 0 outp i={1.4*v(word)/63*2*pi*v(pole)*1e9*cload*knee*tanh((v(inp) - v(inn))/knee)/2}
bgn 0 outn i={-1.4*v(word)/63*2*pi*v(pole)*1e9*cload*knee*tanh((v(inp) - v(inn))/knee)/2}
blp outp 0 i={2*pi*v(pole)*1e9*cload*v(outp)}
bln outn 0 i={2*pi*v(pole)*1e9*cload*v(outn)}
cp outp 0 {cload}
cn outn 0 {cload}
rp outp 0 1g
rn outn 0 1g

* tails held at known drain levels, gates alike
.param ctle_p=0.12 ctle_n=0.15 vga_tail=0.09 summer_even=0.2 summer_odd=0.18
.model tailmodel bsimcmg_va type=1
.subckt ctle_tails vss
vdp srcp vss {ctle_p}
vdn srcn vss {ctle_n}
vg gate vss 0.4
Ntailp srcp gate vss vss tailmodel l=20n nfin=4
Ntailn srcn gate vss vss tailmodel l=20n nfin=4
.ends
.subckt vga_tails vss
vd tail vss {vga_tail}
vg gate vss 0.4
Ntail tail gate vss vss tailmodel l=20n nfin=4
.ends
.subckt summer_tails vss level=0.2
vd src vss {level}
vg gate vss 0.4
Ntail src gate vss vss tailmodel l=20n nfin=4
.ends
xctle 0 ctle_tails
xvga 0 vga_tails
xsume 0 summer_tails level={summer_even}
xsumo 0 summer_tails level={summer_odd}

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
