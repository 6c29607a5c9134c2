slicer testbench: clock to q, offset, threshold against ref, kickback, clock load, power
.include ../circuits/slicer.sp
.include ../circuits/dfe_summer.sp
.include ../circuits/tap_dac.sp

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
.endc

.end
