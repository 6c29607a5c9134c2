vga_split: the vga with and without re in the quad sources, compared at equal gain
.include ../circuits/vga.sp
.include ../circuits/vga_dac.sp
.include ../circuits/ctle.sp
.include ../circuits/dfe_summer.sp

vsup vdd 0 {vdd}

* the vga with a resistor re in each quad source, otherwise the same as circuits/vga.sp
.subckt vga_re inp inn outp outn vcp vcn ibias vdd vss rg=11 re=56
.param jarea=1.458e-15 jper=108n
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=16 asej={16*jarea} adej={16*jarea} psej={16*jper} pdej={16*jper}
Ntail tail ibias vss vss nmos_lvt l=20n nfin=1040 asej={1040*jarea} adej={1040*jarea} psej={1040*jper} pdej={1040*jper}
Nsp a inp tail vss nmos_lvt l=20n nfin=200 asej={200*jarea} adej={200*jarea} psej={200*jper} pdej={200*jper}
Nsn b inn tail vss nmos_lvt l=20n nfin=200 asej={200*jarea} adej={200*jarea} psej={200*jper} pdej={200*jper}
Nqa1 outn ga1 sa1 vss nmos_lvt l=20n nfin=192 asej={192*jarea} adej={192*jarea} psej={192*jper} pdej={192*jper}
Nqa2 outp ga2 sa2 vss nmos_lvt l=20n nfin=192 asej={192*jarea} adej={192*jarea} psej={192*jper} pdej={192*jper}
Nqb1 outp gb1 sb1 vss nmos_lvt l=20n nfin=192 asej={192*jarea} adej={192*jarea} psej={192*jper} pdej={192*jper}
Nqb2 outn gb2 sb2 vss nmos_lvt l=20n nfin=192 asej={192*jarea} adej={192*jarea} psej={192*jper} pdej={192*jper}
Rga1 vcp ga1 {rg*res_scale}
Rga2 vcn ga2 {rg*res_scale}
Rgb1 vcp gb1 {rg*res_scale}
Rgb2 vcn gb2 {rg*res_scale}
* 56 ohm: gm*re of 0.4 at balance and 35 mV with the whole side current, at tt
Rea1 a sa1 {re*res_scale}
Rea2 a sa2 {re*res_scale}
Reb1 b sb1 {re*res_scale}
Reb2 b sb2 {re*res_scale}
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
.ends vga_re

* ctle at its lowest boost into the vga, both summers as its load
.subckt split_chain tp tn inp inn outp outn vdd
ictle vdd ibc 20u
xctle tp tn inp inn 0 0 0 ibc vdd 0 ctle
isume vdd ibse 20u
isumo vdd ibso 20u
xsume outp outn 0 vdd 0 vdd tap0 tap0 tap0 tap0 sep sen ibse vdd 0 dfe_summer
xsumo outp outn 0 vdd 0 vdd tap0 tap0 tap0 tap0 sop son ibso vdd 0 dfe_summer
* vga outputs to both summers, the lane's long-net estimate of 17 um at 0.2 fF/um
clp outp 0 {3.4*1f*wire_scale*cap_scale}
cln outn 0 {3.4*1f*wire_scale*cap_scale}
.ends split_chain

* plain vga on the gain dac
vg0 gain0 0 0
vg1 gain1 0 0
vg2 gain2 0 0
vg3 gain3 0 0
vg4 gain4 0 0
vg5 gain5 0 0
idac vdd ibd 20u
xdac gain0 gain1 gain2 gain3 gain4 gain5 vcp vcn ibd vdd 0 vga_dac
vtp tp 0 dc 0.55 ac 0.5
vtn tn 0 dc 0.55 ac -0.5
xchain tp tn inp inn outp outn vdd split_chain
ivga vdd ibv 20u
xvga inp inn outp outn vcp vcn ibv vdd 0 vga

* re vga on ideal control lines, set from the dac's levels below
vqp_re vcp_re 0 0.5
vqn_re vcn_re 0 0.5
vtp_re tp_re 0 dc 0.55 ac 0.5
vtn_re tn_re 0 dc 0.55 ac -0.5
xchain_re tp_re tn_re inp_re inn_re outp_re outn_re vdd split_chain
ivga_re vdd ibv_re 20u
xvga_re inp_re inn_re outp_re outn_re vcp_re vcn_re ibv_re vdd 0 vga_re

.control
* a node named like any vector here would shadow it after op and ac
set wr_singlescale
set wr_vecnames
let vs = @vsup[dc]
* gate resistance as rg*gm at balance, 0 for the cell's own estimate
compose cases values 0 1 4
let top_code = 63
let tolerance_db = 0.002
let tolerance_v = 0.2e-3
let held_step = 0.6
let peak = 0.05

* balance
op
* code 0 leaves the dac's lines a few mV apart, so gm at balance is taken as the mean of the two devices
let mean_current = (@n.xvga.nqa1[ids] + @n.xvga.nqa2[ids]) / 2
let mean_gm = (@n.xvga.nqa1[gm] + @n.xvga.nqa2[gm]) / 2
let pair_cap = @n.xvga.nsp[cjdt] + @n.xvga.nsp[cgd]
set text_gm = "$&mean_gm"
set text_current = "$&mean_current"
set text_rg = "$&@r.xvga.rga1[resistance]"
set text_re = "$&@r.xvga_re.rea1[resistance]"
echo vdd $&vs > vga_split_balance.txt
echo vcm $&v(vcp) $&v(vcn) >> vga_split_balance.txt
echo gm $&@n.xvga.nqa1[gm] $&@n.xvga.nqa2[gm] >> vga_split_balance.txt
echo ids $&@n.xvga.nqa1[ids] $&@n.xvga.nqa2[ids] >> vga_split_balance.txt
echo cgs $&@n.xvga.nqa1[cgs] $&@n.xvga.nqa1[cgsext] >> vga_split_balance.txt
echo quad_junction $&@n.xvga.nqa1[cjst] >> vga_split_balance.txt
echo pair_drain $&pair_cap >> vga_split_balance.txt
echo rg $&@r.xvga.rga1[resistance] >> vga_split_balance.txt
echo re $&@r.xvga_re.rea1[resistance] >> vga_split_balance.txt
setplot const
let gm_balance = $text_gm
let rg_plan = $text_rg
let re = $text_re
* the re arm's control common mode sits i*re higher, which keeps the plain pair's drain level at balance
* and lets a larger step lift it, so the re pair never has less drain voltage than the plain pair
let shift = re * $text_current
echo shift $&shift >> vga_split_balance.txt
echo code step_v cm_v step_re_v iterations gain_db gain_same_step_db gain_re_db split split_re tail_vds_mv pair_vds_mv pair_vds_re_mv quad_vds_mv quad_vds_re_mv re_drop_mv gm3_ms gm4_ms cgs3_ff cgs4_ff > vga_split_rows.txt

let code = 1
while code <= top_code
  let bit = code
  let k = 0
  while k < 6
    let level = vs * (bit - 2 * floor(bit / 2))
    alter vg$&k dc = $&level
    let bit = floor(bit / 2)
    let k = k + 1
  end
  op
  let common = (v(vcp) + v(vcn)) / 2
  let difference = v(vcp) - v(vcn)
  let unequal = @n.xvga.nqa1[ids] - @n.xvga.nqa2[ids]
  set text_common = "$&common"
  set text_difference = "$&difference"
  set text_unequal = "$&unequal"
  setplot const
  let cm = $text_common
  let delta = $text_difference

  * re arm at the dac's own step first, then secant steps towards the plain arm's gain
  let step_a = 0
  let gain_a = 0
  let step_b = delta
  let step_run = delta
  let gain_run = 0
  let iteration = 0
  while iteration < 16
    let high = cm + shift + step_b / 2
    let low = cm + shift - step_b / 2
    alter vqp_re dc = $&high
    alter vqn_re dc = $&low
    ac lin 1 1e8 1e8
    let ratio = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
    let ratio_re = mag(v(outp_re) - v(outn_re)) / mag(v(inp_re) - v(inn_re))
    set text_ratio = "$&ratio"
    set text_ratio_re = "$&ratio_re"
    setplot const
    let step_run = step_b
    let gain_run = $text_ratio_re
    let iteration = iteration + 1
    if iteration = 1
      let gain_plain = $text_ratio
      let gain_same = gain_run
      * same split as the plain arm, which degeneration leaves a little short of its gain
      let step_next = delta + re * $text_unequal
    else
      if abs(db(gain_run / gain_plain)) < tolerance_db
        break
      end
      if abs(gain_run - gain_a) < 1e-9
        let step_next = step_b + 0.01
      else
        let step_next = step_b + (gain_plain - gain_run) * (step_b - step_a) / (gain_run - gain_a)
      end
    end
    * the gain flattens near a complete split, where a secant step can run far
    if step_next > step_b + 0.1
      let step_next = step_b + 0.1
    end
    if step_next < step_b / 2
      let step_next = step_b / 2
    end
    let step_a = step_b
    let gain_a = gain_run
    let step_b = step_next
  end

  * operating point of both arms at equal gain
  let high = cm + shift + step_run / 2
  let low = cm + shift - step_run / 2
  alter vqp_re dc = $&high
  alter vqn_re dc = $&low
  op
  let split = @n.xvga.nqa1[ids] / (@n.xvga.nqa1[ids] + @n.xvga.nqa2[ids])
  let split_re = @n.xvga_re.nqa1[ids] / (@n.xvga_re.nqa1[ids] + @n.xvga_re.nqa2[ids])
  let tail = v(xvga.tail) * 1e3
  let pair = (v(xvga.a) - v(xvga.tail)) * 1e3
  let pair_re = (v(xvga_re.a) - v(xvga_re.tail)) * 1e3
  let quad = (v(outn) - v(xvga.a)) * 1e3
  let quad_re = (v(outn_re) - v(xvga_re.sa1)) * 1e3
  let drop = (v(xvga_re.sa1) - v(xvga_re.a)) * 1e3
  let gm3 = @n.xvga.nqa1[gm] * 1e3
  let gm4 = @n.xvga.nqa2[gm] * 1e3
  let cgs3 = @n.xvga.nqa1[cgs] * 1e15
  let cgs4 = @n.xvga.nqa2[cgs] * 1e15
  set text_dc = "$&split $&split_re $&tail $&pair $&pair_re $&quad $&quad_re $&drop $&gm3 $&gm4 $&cgs3 $&cgs4"
  setplot const
  let gain_db = db(gain_plain)
  let gain_same_db = db(gain_same)
  let gain_re_db = db(gain_run)
  echo $&code $&delta $&cm $&step_run $&iteration $&gain_db $&gain_same_db $&gain_re_db $text_dc >> vga_split_rows.txt
  if code = top_code
    let step_top_re = step_run
  end

  * full sweeps at each gate resistance
  let case = 0
  while case < length(cases)
    let rg_case = rg_plan
    if cases[case] > 0
      let rg_case = cases[case] / gm_balance
    end
    alter r.xvga.rga1 = $&rg_case
    alter r.xvga.rga2 = $&rg_case
    alter r.xvga.rgb1 = $&rg_case
    alter r.xvga.rgb2 = $&rg_case
    alter r.xvga_re.rga1 = $&rg_case
    alter r.xvga_re.rga2 = $&rg_case
    alter r.xvga_re.rgb1 = $&rg_case
    alter r.xvga_re.rgb2 = $&rg_case
    if code = 1
      let target = cases[case]
      echo rg$&case $&rg_case $&target >> vga_split_balance.txt
    end
    ac dec 40 1e8 1e11
    set number = "$&code"
    set label = "$&case"
    wrdata vga_split_{$number}_{$label}.txt v(outp) v(outn) v(inp) v(inn) v(outp_re) v(outn_re) v(inp_re) v(inn_re)
    setplot const
    let case = case + 1
  end
  alter r.xvga.rga1 = $&rg_plan
  alter r.xvga.rga2 = $&rg_plan
  alter r.xvga.rgb1 = $&rg_plan
  alter r.xvga.rgb2 = $&rg_plan
  alter r.xvga_re.rga1 = $&rg_plan
  alter r.xvga_re.rga2 = $&rg_plan
  alter r.xvga_re.rgb1 = $&rg_plan
  alter r.xvga_re.rgb2 = $&rg_plan
  destroy all
  let code = code + 1
end

* re arm fully split with its pair drain held at the plain pair's level at the top code
let shift_held = shift
let settle = 0
while settle < 8
  let high = cm + shift_held + held_step / 2
  let low = cm + shift_held - held_step / 2
  alter vqp_re dc = $&high
  alter vqn_re dc = $&low
  op
  let gap = v(xvga.a) - v(xvga_re.a)
  set text_gap = "$&gap"
  setplot const
  let gap = $text_gap
  if abs(gap) < tolerance_v
    break
  end
  let shift_held = shift_held + gap
  let settle = settle + 1
end
let high = cm + shift_held + held_step / 2
let low = cm + shift_held - held_step / 2
alter vqp_re dc = $&high
alter vqn_re dc = $&low
op
let split_held = @n.xvga_re.nqa1[ids] / (@n.xvga_re.nqa1[ids] + @n.xvga_re.nqa2[ids])
let gap_held = (v(xvga_re.a) - v(xvga.a)) * 1e3
echo split $&split_held > vga_split_held.txt
echo pair_gap_mv $&gap_held >> vga_split_held.txt
echo step $&v(vcp_re) $&v(vcn_re) >> vga_split_held.txt
ac lin 1 1e8 1e8
let ratio = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
let ratio_re = mag(v(outp_re) - v(outn_re)) / mag(v(inp_re) - v(inn_re))
echo gain $&ratio $&ratio_re >> vga_split_held.txt
setplot const

* top code at 50 mV held at each vga input, the re arm at the top code's gain
* each ctle's input offset is rescaled until its vga's inputs sit 50 mV apart
let high = cm + shift + step_top_re / 2
let low = cm + shift - step_top_re / 2
alter vqp_re dc = $&high
alter vqn_re dc = $&low
let tp_dc = @vtp[dc]
let tn_dc = @vtn[dc]
let offset = peak
let offset_re = peak
let step = 0
while step < 7
  let high = tp_dc + offset / 2
  let low = tn_dc - offset / 2
  alter vtp dc = $&high
  alter vtn dc = $&low
  let high = tp_dc + offset_re / 2
  let low = tn_dc - offset_re / 2
  alter vtp_re dc = $&high
  alter vtn_re dc = $&low
  op
  let reached = v(inp) - v(inn)
  let reached_re = v(inp_re) - v(inn_re)
  set text_reached = "$&reached"
  set text_reached_re = "$&reached_re"
  setplot const
  let offset = offset * peak / $text_reached
  let offset_re = offset_re * peak / $text_reached_re
  let step = step + 1
end
let high = tp_dc + offset / 2
let low = tn_dc - offset / 2
alter vtp dc = $&high
alter vtn dc = $&low
let high = tp_dc + offset_re / 2
let low = tn_dc - offset_re / 2
alter vtp_re dc = $&high
alter vtn_re dc = $&low
op
let reached = v(inp) - v(inn)
let reached_re = v(inp_re) - v(inn_re)
echo input $&reached $&reached_re > vga_split_peak_op.txt
echo step $&v(vcp) $&v(vcn) $&v(vcp_re) $&v(vcn_re) >> vga_split_peak_op.txt
ac dec 10 1e8 1e9
wrdata vga_split_peak.txt v(outp) v(outn) v(inp) v(inn) v(outp_re) v(outn_re) v(inp_re) v(inn_re)
.endc
.end
