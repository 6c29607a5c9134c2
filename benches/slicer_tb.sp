slicer testbench: clock to q, offset, threshold against ref, kickback, clock load, power, error decisions at the trained level
.include ../circuits/slicer.sp
.include ../circuits/dfe_summer.sp
.include ../circuits/tap_dac.sp
.include ../circuits/ref_dac.sp
.include ../circuits/bias.sp
.include ../circuits/clock_buffer.sp

.param cm=0.55 vd=20m vpre=-20m vref=0 rsrc=500
.param per=142.857p

* supplies and clock
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 PULSE(0 {vdd} 50p 15p 15p {per/2-15p} {per})

* input pattern: vpre for the first decision, then vd alternating in sign
Vdiff dsrc 0 PWL(0 {vpre} 140p {vpre} 155p {vd} 283p {vd} 298p {-vd} 426p {-vd} 441p {vd}
+ 569p {vd} 584p {-vd} 712p {-vd} 727p {vd} 855p {vd} 870p {-vd} 998p {-vd} 1013p {vd}
+ 1141p {vd} 1156p {-vd} 1284p {-vd} 1299p {vd})
Bip ipsrc 0 V={cm+v(dsrc)/2}
Bin insrc 0 V={cm-v(dsrc)/2}
Rip ipsrc inp {rsrc}
Rin insrc inn {rsrc}
Vrp refp 0 {cm+vref/2}
Vrn refn 0 {cm-vref/2}

X1 inp inn refp refn clk q qb vdd vss slicer

* decision loads as in the lane, on their own supply so that power stays the slicer's
* full-scale tap currents, the heaviest gate load, since training can set either tap anywhere
.param tapcode=31
Vload vload 0 {vdd}
Isum_other vload ibso 20u
Isum_own vload ibse 20u
Itap1 vload ibt1 20u
Itap2 vload ibt2 20u
Bcode0 c0 0 V={vdd*(floor(tapcode/1)-2*floor(tapcode/2))}
Bcode1 c1 0 V={vdd*(floor(tapcode/2)-2*floor(tapcode/4))}
Bcode2 c2 0 V={vdd*(floor(tapcode/4)-2*floor(tapcode/8))}
Bcode3 c3 0 V={vdd*(floor(tapcode/8)-2*floor(tapcode/16))}
Bcode4 c4 0 V={vdd*(floor(tapcode/16)-2*floor(tapcode/32))}
Vcm vcm 0 {cm}
Xtap1 c0 c1 c2 c3 c4 0 ih1pe ih1ne ih1po ih1no ibt1 vload 0 tap_dac
Xtap2 c0 c1 c2 c3 c4 0 ih2pe ih2ne ih2po ih2no ibt2 vload 0 tap_dac
* the other half's summer: q on its h1 pair, its own decision held
Xother vcm vcm q qb vload 0 ih1po ih1no ih2po ih2no sop son ibso vload 0 dfe_summer
* this half's summer: q on its h2 pair, the other decision held
Xown vcm vcm vload 0 q qb ih1pe ih1ne ih2pe ih2ne sep sen ibse vload 0 dfe_summer
* deserializer input inverter
Ndesp qd q vload vload pmos_lvt l=20n nfin=1
Ndesn qd q 0 0 nmos_lvt l=20n nfin=1
* the lane's long-net estimates for a data decision
Cl_q q 0 {8.6*1f*wire_scale*cap_scale}
Cl_qb qb 0 {3.6*1f*wire_scale*cap_scale}

* summer output node beside the slicer gates
Cinp inp 0 5f
Cinn inn 0 5f

* error slicer at the trained error level, on its own supply and clock so that the figures above stay the data
* slicer's. Code -41 is the error threshold that training reaches at tt and ff (-42 and -41 at ss), the data-0
* level of the gain loop's 40-code target with the trim of a slicer without mismatch, which is 0
.param errcode=-41 ucode={errcode < 0 ? errcode + 256 : errcode}
.param ea=0 eb=0 epl=-20m eph=20m
.param tck=20p ck_cm=0.35 ck_amp=0.2
.param jarea=1.458e-15 jper=108n

Vdde vdde 0 {vdd}
Iref vdde iref 50u
Xbias iref ib_term ib_ctle ib_vga ib_vgadac ib_sume ib_sumo ib_tap1 ib_tap2 ib_refde ib_refee ib_refdo ib_refeo vdde 0 bias

* threshold code
Vec0 ec0 0 {vdd*(floor(ucode/1)-2*floor(ucode/2))}
Vec1 ec1 0 {vdd*(floor(ucode/2)-2*floor(ucode/4))}
Vec2 ec2 0 {vdd*(floor(ucode/4)-2*floor(ucode/8))}
Vec3 ec3 0 {vdd*(floor(ucode/8)-2*floor(ucode/16))}
Vec4 ec4 0 {vdd*(floor(ucode/16)-2*floor(ucode/32))}
Vec5 ec5 0 {vdd*(floor(ucode/32)-2*floor(ucode/64))}
Vec6 ec6 0 {vdd*(floor(ucode/64)-2*floor(ucode/128))}
Vec7 ec7 0 {vdd*(floor(ucode/128)-2*floor(ucode/256))}
Xrefe ec0 ec1 ec2 ec3 ec4 ec5 ec6 ec7 erefp erefn ib_refee vdde 0 ref_dac

* clock source as in the lane, starting from mid swing
Vckp ckps 0 PULSE({ck_cm-ck_amp/2} {ck_cm+ck_amp/2} {tck} 20p 20p {per/2-20p} {per})
Vckpst ckpsrc ckps PULSE({ck_amp/2} 0 {tck} 20p 20p 1 2)
Rckp ckpsrc ckp {50*res_scale}
Vckn ckns 0 PULSE({ck_cm+ck_amp/2} {ck_cm-ck_amp/2} {tck} 20p 20p {per/2-20p} {per})
Vcknst cknsrc ckns PULSE({-ck_amp/2} 0 {tck} 20p 20p 1 2)
Rckn cknsrc ckn {50*res_scale}
Xck ckp ckn ck0 ck180 dck0 dck180 vdde 0 clock_buffer

* clock pins left out, 5.5 fF a slicer as clk_load_ff reads at tt, and the lane's long nets
Cpin_ck0 ck0 0 {5.5f*cap_scale}
Cpin_ck180 ck180 0 {11f*cap_scale}
Cpin_dck0 dck0 0 {10f*cap_scale}
Cpin_dck180 dck180 0 {10f*cap_scale}
Cl_ck0 ck0 0 {3.2*1f*wire_scale*cap_scale}
Cl_ck180 ck180 0 {3.2*1f*wire_scale*cap_scale}
Cl_dck0 dck0 0 {4*1f*wire_scale*cap_scale}
Cl_dck180 dck180 0 {4*1f*wire_scale*cap_scale}

* input: epl for four edges, the first three letting the ref pair settle under kickback, then ea for two, eph
* for one and eb for two, each level moving 50 ps after a falling source edge, inside the precharge
.param tx4={tck+3.5*per+50p} tx6={tck+5.5*per+50p} tx7={tck+6.5*per+50p}
Vde eds 0 PWL(0 {epl} {tx4} {epl} {tx4+10p} {ea} {tx6} {ea} {tx6+10p} {eph} {tx7} {eph} {tx7+10p} {eb})
Bep errsp 0 V={cm+v(eds)/2}
Ben errsn 0 V={cm-v(eds)/2}
* 200 ohm and 5 fF: the summer's loads and the output node used above
Rep errsp errp {200*res_scale}
Ren errsn errn {200*res_scale}
Cep errp 0 {5f*cap_scale}
Cen errn 0 {5f*cap_scale}
Cl_errp errp 0 {1.6*1f*wire_scale*cap_scale}
Cl_errn errn 0 {1.6*1f*wire_scale*cap_scale}

Xerr errp errn erefp erefn ck0 ee eeb vdde 0 slicer clear_qb_fins=24

* deserializer input and the lane's long net to it
Ndesep ees ee vdde vdde pmos_lvt l=20n nfin=1 asej={jarea} adej={jarea} psej={jper} pdej={jper}
Ndesen ees ee 0 0 nmos_lvt l=20n nfin=1 asej={jarea} adej={jarea} psej={jper} pdej={jper}
Cw_ees ees 0 {wire_ff*1f*wire_scale*cap_scale}
Cl_ee ee 0 {6*1f*wire_scale*cap_scale}

* known answers for the timing measurement: a clock crossing mid rail 10 ps after the source's edges, outputs
* valid 60 ps after edge 5 and 150 ps after edge 8 (kq1, kqb1), the same swapped (kq2, kqb2), outputs that
* never move (kq3, kqb3) and a clock that never rises (kflat)
.param k5={tck+10p+4*per} k8={tck+10p+7*per}
Vkck kck 0 PULSE(0 {vdd} {tck} 20p 20p {per/2-20p} {per})
Vkflat kflat 0 0
Vkq1 kq1 0 PWL(0 0 {k5+35p} 0 {k5+45p} {vdd} {k8+145p} {vdd} {k8+155p} 0)
Vkqb1 kqb1 0 PWL(0 {vdd} {k5+55p} {vdd} {k5+65p} 0 {k8+25p} 0 {k8+35p} {vdd})
Vkq2 kq2 0 PWL(0 0 {k5+145p} 0 {k5+155p} {vdd} {k8+35p} {vdd} {k8+45p} 0)
Vkqb2 kqb2 0 PWL(0 {vdd} {k5+25p} {vdd} {k5+35p} 0 {k8+55p} 0 {k8+65p} {vdd})
Vkq3 kq3 0 0
Vkqb3 kqb3 0 {vdd}

.control
set noaskquit

* loop variables and results live in the const plot, so they survive each new analysis
setplot const
let tmax = 0
let tfull = 0
let high = 0
let low = 0
let kick = 0
let tfrom = 0
let tto = 0
let k = 0
let tedge = 0
let tstart = 0
let tstop = 0
let tclk0 = 0
let tclk1 = 0
let tsample = 0
let want = 0
let vref = 0
let lo = 0
let hi = 0
let mid = 0
let pre = 0
let n = 0
let j = 0
let total = 0
let spread = 0
let side = 0
let worst = 0
let error = 0
let clk_to_q_ps = 0
let clk_to_q_full_ps = 0
let power_uw = 0
let clk_load_ff = 0
let kickback_mv = 0
let errors_2mv = 0
let offset_mv = 0
let hysteresis_mv = 0
let ref_gain = 0
let ref_gain_error_pct = 0
compose refs values (-0.25) (-0.125) 0 0.125 0.25
let thresholds = refs*0
let hysteresis = refs*0
let threshold_mv = refs*0
let ref_mv = refs*0
let supply = 0
let midrail = 0
let per = 142.857e-12
let edge1 = 57.5e-12

* error slicer
* the retiming latch's setup time, the largest that deserializer_tb gives (30.5 ps at ss with doubled wires)
let err_setup_ps = 30.5
let err_ref_mv = 0
let err_threshold_after_low_mv = 0
let err_threshold_after_high_mv = 0
let err_capture_edge_ps = 0
let err_capture_margin_min_ps = 1e9
let err_wrong_decisions = 0
let err_late_decisions = 0
let err_known_answer_failures = 0
let setup = err_setup_ps*1e-12
let tck = 20e-12
let err_midrail = 0
let centre = 0
* the ref pair's gain against the input pair follows its common mode, from 0.96 at tt to under 0.9 at ss, so
* the search spans 0.45 to 1.15 of the ref pair's own voltage
let bracket_low = 0
let bracket_high = 0
let low_from = 0
let low_to = 0
let high_from = 0
let high_to = 0
let resolution = 0
let tread = 0
let vout = 0
let vend = 0
let level = 0
let threshold_low = 0
let threshold_high = 0
compose overdrives values 0.1e-3 0.2e-3 0.3e-3 0.5e-3 1e-3
let valid_above = overdrives*0
let valid_below = overdrives*0
let margin_above = overdrives*0
let margin_below = overdrives*0
let right_above = overdrives*0
let right_below = overdrives*0
let m = 0
let c = 0
let index = 0
let case_edge = 0
let sense = 0
let bad = 0
let tfrom = 0
let top = 0
let bottom = 0
let decided = 0
let next_edge = 0
let window_end = 0
let capture = 0
let last_q = 0
let last_qb = 0
let q_end = 0
let qb_end = 0
let q_capture = 0
let qb_capture = 0
let resolved = 0
let valid = 0
let margin = 0
let right = 0
set clocks = ( kck kck kck kck kck kflat ck0 ck0 )
set outputs = ( kq1 kq1 kq2 kq2 kq3 kq1 ee ee )
set complements = ( kqb1 kqb1 kqb2 kqb2 kqb3 kqb1 eeb eeb )
compose case_edges values 5 8 5 8 5 5 5 8
compose senses values 1 (-1) 1 (-1) 1 1 1 (-1)
let known_valid = case_edges*0
let known_margin = case_edges*0
let known_right = case_edges*0
let known_bad = case_edges*0
compose want_valid values 60 150 150 60 285.714
* the known clock runs at 142.857 ps, so each margin is that less the setup and the valid time
let want_margin = 142.857 - err_setup_ps - want_valid
compose want_right values 1 0 0 1 0
let known_worst = 1e9
let known_worst_swapped = 1e9

* clock to q at 20 mV, both outputs on both polarities, to 50 % and to full rail
tran 0.25p 1.3n
let supply = v(vdd)[0]
let midrail = supply/2
let high = 0.9*supply
let low = 0.1*supply
let tmax = 0
let tfull = 0
let k = 3
while k < 7
  let tedge = edge1 + k*per - 5e-12
  let tq = 1
  let tqb = 1
  meas tran tq trig v(clk) val=midrail rise=1 td=tedge targ v(q) val=midrail cross=1 td=tedge
  meas tran tqb trig v(clk) val=midrail rise=1 td=tedge targ v(qb) val=midrail cross=1 td=tedge
  let tmax = max(tmax, max(tq, tqb))
  let tr = 1
  let tf = 1
  if floor(k/2)*2 = k
    meas tran tr trig v(clk) val=midrail rise=1 td=tedge targ v(qb) val=high rise=1 td=tedge
    meas tran tf trig v(clk) val=midrail rise=1 td=tedge targ v(q) val=low fall=1 td=tedge
  else
    meas tran tr trig v(clk) val=midrail rise=1 td=tedge targ v(q) val=high rise=1 td=tedge
    meas tran tf trig v(clk) val=midrail rise=1 td=tedge targ v(qb) val=low fall=1 td=tedge
  end
  let tfull = max(tfull, max(tr, tf))
  let k = k + 1
end
let clk_to_q_ps = tmax*1e12
let clk_to_q_full_ps = tfull*1e12

* supply power and clock load
let tstart = edge1 + 3*per - 10e-12
let tstop = tstart + 4*per
let iavg = 0
meas tran iavg avg i(vdd) from=tstart to=tstop
let power_uw = -iavg*supply*1e6
let tclk0 = edge1 + 4*per - 15e-12
let tclk1 = tclk0 + 30e-12
let qclk = 1
meas tran qclk integ i(vclk) from=tclk0 to=tclk1
let clk_load_ff = abs(qclk)/supply*1e15

* kickback at the inputs behind the source resistance, in windows clear of the input edges
let vkick = v(inp) - v(inn) - (v(ipsrc) - v(insrc))
let kick = 0
let k = 3
while k < 7
  let tfrom = edge1 + k*per - 5e-12
  let tto = tfrom + 85e-12
  let kmax = 1
  let kmin = 1
  meas tran kmax max vkick from=tfrom to=tto
  meas tran kmin min vkick from=tfrom to=tto
  let kick = max(kick, max(abs(kmax), abs(kmin)))
  let k = k + 1
end
let kickback_mv = kick*1e3

* decisions at +-2 mV, the sign toggling every period
alterparam vd=2m
alterparam vpre=-2m
reset
tran 0.25p 1.3n
let errors_2mv = 0
let want = 1
let k = 1
while k < 9
  let tsample = edge1 + k*per + 60e-12
  let vq = -1
  meas tran vq find v(q) at=tsample
  if want = 1
    if vq < midrail
      let errors_2mv = errors_2mv + 1
    end
    let want = 0
  else
    if vq > midrail
      let errors_2mv = errors_2mv + 1
    end
    let want = 1
  end
  let k = k + 1
end

* threshold by bisection, approached from below and from above
let j = 0
while j < 5
  let vref = refs[j]
  alterparam vref = $&vref
  let total = 0
  let spread = 0
  let side = -1
  while side < 2
    let lo = vref - 0.04
    let hi = vref + 0.04
    let pre = vref + side*0.06
    alterparam vpre = $&pre
    let n = 0
    while n < 12
      let mid = (lo + hi)/2
      alterparam vd = $&mid
      reset
      tran 0.5p 0.31n
      let vq = -1
      meas tran vq find v(q) at=300p
      if vq > midrail
        let hi = mid
      else
        let lo = mid
      end
      let n = n + 1
    end
    let total = total + (lo + hi)/2
    let spread = spread + side*(lo + hi)/2
    let side = side + 2
  end
  let thresholds[j] = total/2
  let hysteresis[j] = spread
  let j = j + 1
end
let offset_mv = thresholds[2]*1e3
let hysteresis_mv = abs(hysteresis[2])*1e3
let ref_gain = (thresholds[4] - thresholds[0])/0.5
let worst = 0
let j = 0
while j < 5
  if abs(refs[j]) > 0.01
    let error = abs((thresholds[j] - thresholds[2])/refs[j] - 1)
    let worst = max(worst, error)
  end
  let j = j + 1
end
let ref_gain_error_pct = worst*100
let threshold_mv = thresholds*1e3
let ref_mv = refs*1e3

* error slicer at the trained level: thresholds after a low and after a high decision, by bisection
op
let err_midrail = v(vdde)/2
let err_ref_mv = (v(erefp) - v(erefn))*1e3
let centre = err_ref_mv*1e-3
let bracket_low = min(centre*1.15, centre*0.45)
let bracket_high = max(centre*1.15, centre*0.45)
let low_from = bracket_low
let low_to = bracket_high
let high_from = bracket_low
let high_to = bracket_high
let level = bracket_low - 0.02
alterparam epl = $&level
let level = bracket_high + 0.02
alterparam eph = $&level
let n = 0
while n < 15
  let level = (low_from + low_to)/2
  alterparam ea = $&level
  let level = (high_from + high_to)/2
  alterparam eb = $&level
  reset
  tran 0.5p 1.26n
  let vout = v(ee) - v(eeb)
  let side = 0
  while side < 2
    let tfrom = tck + (4.75 + 3*side)*per
    let tread = -1
    meas tran tread when v(ck0)=$&err_midrail rise=1 td=$&tfrom
    if tread < 0
      echo "slicer_tb: no clock edge in the error slicer's threshold search"
      quit 1
    end
    let tread = tread - 3e-12
    let vend = 0
    meas tran vend find vout at=$&tread
    if side = 0
      if vend > 0
        let low_to = (low_from + low_to)/2
      else
        let low_from = (low_from + low_to)/2
      end
    else
      if vend > 0
        let high_to = (high_from + high_to)/2
      else
        let high_from = (high_from + high_to)/2
      end
    end
    let side = side + 1
  end
  let n = n + 1
end
let threshold_low = (low_from + low_to)/2
let threshold_high = (high_from + high_to)/2
let resolution = (bracket_high - bracket_low)/32768
if abs(threshold_low - bracket_low) lt 2*resolution or abs(threshold_low - bracket_high) lt 2*resolution or abs(threshold_high - bracket_low) lt 2*resolution or abs(threshold_high - bracket_high) lt 2*resolution
  echo "slicer_tb: the error slicer's threshold lies outside its search"
  quit 1
end
let err_threshold_after_low_mv = threshold_low*1e3
let err_threshold_after_high_mv = threshold_high*1e3

* decisions at each overdrive after one of the other sign, valid when the later of q and qb crosses mid rail and
* stays on the right side up to the edge after next; the first run also takes the known answers
let m = 0
while m < 5
  let level = threshold_low + overdrives[m]
  alterparam ea = $&level
  let level = threshold_high - overdrives[m]
  alterparam eb = $&level
  reset
  tran 0.5p 1.42n
  let c = 6
  if m = 0
    let c = 0
  end
  while c < 8
    let index = c + 1
    set clock = $clocks[$&index]
    set output = $outputs[$&index]
    set complement = $complements[$&index]
    let case_edge = case_edges[c]
    let sense = senses[c]
    let tfrom = tck + (case_edge - 1.25)*per
    let tto = tfrom + 3*per
    let top = 0
    meas tran top max v($clock) from=$&tfrom to=$&tto
    let bottom = 0
    meas tran bottom min v($clock) from=$&tfrom to=$&tto
    let decided = -1
    let next_edge = -1
    let window_end = -1
    if top > err_midrail and bottom < err_midrail
      meas tran decided when v($clock)=$&err_midrail rise=1 td=$&tfrom
      let tfrom = tfrom + per
      meas tran next_edge when v($clock)=$&err_midrail rise=1 td=$&tfrom
      let tfrom = tfrom + per
      meas tran window_end when v($clock)=$&err_midrail rise=1 td=$&tfrom
    end
    let bad = decided lt 0 or next_edge lt 0 or window_end lt 0
    let valid = 0
    let margin = 0
    let right = 0
    if bad = 0
      let capture = next_edge - setup
      let last_q = -1
      let last_qb = -1
      meas tran top max v($output) from=$&decided to=$&window_end
      meas tran bottom min v($output) from=$&decided to=$&window_end
      if top > err_midrail and bottom < err_midrail
        meas tran last_q when v($output)=$&err_midrail cross=last from=$&decided to=$&window_end
      end
      meas tran top max v($complement) from=$&decided to=$&window_end
      meas tran bottom min v($complement) from=$&decided to=$&window_end
      if top > err_midrail and bottom < err_midrail
        meas tran last_qb when v($complement)=$&err_midrail cross=last from=$&decided to=$&window_end
      end
      let tread = window_end - 2e-12
      let q_end = -1
      meas tran q_end find v($output) at=$&tread
      let qb_end = -1
      meas tran qb_end find v($complement) at=$&tread
      let q_capture = -1
      meas tran q_capture find v($output) at=$&capture
      let qb_capture = -1
      meas tran qb_capture find v($complement) at=$&capture
      let resolved = last_q gt 0 and last_qb gt 0 and sense*(q_end - err_midrail) gt 0 and sense*(qb_end - err_midrail) lt 0
      if resolved
        let valid = max(last_q, last_qb) - decided
      else
        let valid = window_end - decided
      end
      let margin = capture - decided - valid
      let right = sense*(q_capture - err_midrail) gt 0 and sense*(qb_capture - err_midrail) lt 0
    end
    if c < 6
      let known_valid[c] = valid*1e12
      let known_margin[c] = margin*1e12
      let known_right[c] = right
      let known_bad[c] = bad
      if c < 2
        let known_worst = min(known_worst, margin*1e12)
      end
      if c > 1 and c < 4
        let known_worst_swapped = min(known_worst_swapped, margin*1e12)
      end
    else
      if bad
        echo "slicer_tb: no clock edge in the error slicer's run"
        quit 1
      end
      if c = 6
        let valid_above[m] = valid*1e12
        let margin_above[m] = margin*1e12
        let right_above[m] = right
      else
        let valid_below[m] = valid*1e12
        let margin_below[m] = margin*1e12
        let right_below[m] = right
      end
      let err_capture_edge_ps = (capture - decided)*1e12
      let err_capture_margin_min_ps = min(err_capture_margin_min_ps, margin*1e12)
      if resolved = 0
        let err_wrong_decisions = err_wrong_decisions + 1
      end
      if margin < 0
        let err_late_decisions = err_late_decisions + 1
      end
    end
    let c = c + 1
  end
  let m = m + 1
end

* known answers
let j = 0
while j < 5
  if abs(known_valid[j] - want_valid[j]) gt 0.01 or abs(known_margin[j] - want_margin[j]) gt 0.01 or known_right[j] ne want_right[j] or known_bad[j] ne 0
    let err_known_answer_failures = err_known_answer_failures + 1
  end
  let j = j + 1
end
if known_bad[5] ne 1 or abs(known_worst - want_margin[1]) gt 0.01 or abs(known_worst_swapped - want_margin[1]) gt 0.01
  let err_known_answer_failures = err_known_answer_failures + 1
end

let err_valid_above_0p1mv_ps = valid_above[0]
let err_valid_above_0p2mv_ps = valid_above[1]
let err_valid_above_0p3mv_ps = valid_above[2]
let err_valid_above_0p5mv_ps = valid_above[3]
let err_valid_above_1mv_ps = valid_above[4]
let err_valid_below_0p1mv_ps = valid_below[0]
let err_valid_below_0p2mv_ps = valid_below[1]
let err_valid_below_0p3mv_ps = valid_below[2]
let err_valid_below_0p5mv_ps = valid_below[3]
let err_valid_below_1mv_ps = valid_below[4]
let err_margin_above_0p1mv_ps = margin_above[0]
let err_margin_above_0p2mv_ps = margin_above[1]
let err_margin_above_0p3mv_ps = margin_above[2]
let err_margin_above_0p5mv_ps = margin_above[3]
let err_margin_above_1mv_ps = margin_above[4]
let err_margin_below_0p1mv_ps = margin_below[0]
let err_margin_below_0p2mv_ps = margin_below[1]
let err_margin_below_0p3mv_ps = margin_below[2]
let err_margin_below_0p5mv_ps = margin_below[3]
let err_margin_below_1mv_ps = margin_below[4]
let err_right_above_0p1mv = right_above[0]
let err_right_above_0p2mv = right_above[1]
let err_right_above_0p3mv = right_above[2]
let err_right_above_0p5mv = right_above[3]
let err_right_above_1mv = right_above[4]
let err_right_below_0p1mv = right_below[0]
let err_right_below_0p2mv = right_below[1]
let err_right_below_0p3mv = right_below[2]
let err_right_below_0p5mv = right_below[3]
let err_right_below_1mv = right_below[4]

print clk_to_q_ps
print clk_to_q_full_ps
print power_uw
print clk_load_ff
print kickback_mv
print errors_2mv
print offset_mv
print hysteresis_mv
print ref_gain
print ref_gain_error_pct
print ref_mv threshold_mv
print err_ref_mv
print err_threshold_after_low_mv
print err_threshold_after_high_mv
print err_setup_ps
print err_capture_edge_ps
print err_valid_above_0p1mv_ps
print err_valid_above_0p2mv_ps
print err_valid_above_0p3mv_ps
print err_valid_above_0p5mv_ps
print err_valid_above_1mv_ps
print err_valid_below_0p1mv_ps
print err_valid_below_0p2mv_ps
print err_valid_below_0p3mv_ps
print err_valid_below_0p5mv_ps
print err_valid_below_1mv_ps
print err_margin_above_0p1mv_ps
print err_margin_above_0p2mv_ps
print err_margin_above_0p3mv_ps
print err_margin_above_0p5mv_ps
print err_margin_above_1mv_ps
print err_margin_below_0p1mv_ps
print err_margin_below_0p2mv_ps
print err_margin_below_0p3mv_ps
print err_margin_below_0p5mv_ps
print err_margin_below_1mv_ps
print err_right_above_0p1mv
print err_right_above_0p2mv
print err_right_above_0p3mv
print err_right_above_0p5mv
print err_right_above_1mv
print err_right_below_0p1mv
print err_right_below_0p2mv
print err_right_below_0p3mv
print err_right_below_0p5mv
print err_right_below_1mv
print err_capture_margin_min_ps
print err_wrong_decisions
print err_late_decisions
print err_known_answer_failures
if err_known_answer_failures > 0
  echo "slicer_tb: the error slicer's timing measurement missed its known answers"
  quit 1
end
.endc

.end
