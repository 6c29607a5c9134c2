ref_dac testbench: slicer threshold against code
.include ../circuits/slicer.sp
.include ../circuits/ref_dac.sp

* input common mode set as the summer's, which follows the supply and the resistor spread as the ref_dac's does
.param cm={vdd-0.15*res_scale} vd=0 vpre=0 rsrc=500
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0
.param per=142.857p

* supplies, bias and clock
Vdd vdd 0 {vdd}
Vdac vdac 0 {vdd}
Vss vss 0 0
Ibias vdac ibias 20u
Vclk clk 0 PULSE(0 {vdd} 50p 15p 15p {per/2-15p} {per})

* code
Vc0 code0 0 {b0*vdd}
Vc1 code1 0 {b1*vdd}
Vc2 code2 0 {b2*vdd}
Vc3 code3 0 {b3*vdd}
Vc4 code4 0 {b4*vdd}
Vc5 code5 0 {b5*vdd}
Vc6 code6 0 {b6*vdd}
Vc7 code7 0 {b7*vdd}

* input: vpre for four decisions, then vd
Vdiff dsrc 0 PWL(0 {vpre} 583p {vpre} 598p {vd})
Bip ipsrc 0 V={cm+v(dsrc)/2}
Bin insrc 0 V={cm-v(dsrc)/2}
Rip ipsrc inp {rsrc}
Rin insrc inn {rsrc}
Cinp inp 0 5f
Cinn inn 0 5f

Xdac code0 code1 code2 code3 code4 code5 code6 code7 refp refn ibias vdac vss ref_dac
X1 inp inn refp refn clk q qb vdd vss slicer
Cq q 0 4f
Cqb qb 0 4f

.control
set noaskquit

* loop variables and results live in the const plot, so they survive each new analysis
setplot const
let supply = 0
let midrail = 0
let code = 0
let u = 0
let bit = 0
let j = 0
let n = 0
let side = 0
let lo = 0
let hi = 0
let mid = 0
let pre = 0
let guess = 0
let total = 0
let edge_hits = 0
let ref_step_mv = 0
let ref_offset_mv = 0
let ref_inl_lsb = 0
let ref_dac_current_ua = 0
let ref_cm_mv = 0
let mc = 0
let mt = 0
let slope = 0
compose codes values (-100) (-50) 0 50 100
let thresholds = codes*0
let fit = codes*0
let threshold_mv = codes*0

* supply current and common mode at code 0
op
let supply = v(vdd)
let midrail = supply/2
let ref_dac_current_ua = -i(vdac)*1e6
let ref_cm_mv = (v(refp) + v(refn))/2*1e3
setplot const

* threshold by bisection for each code, approached from below and from above
let j = 0
while j < 5
  let code = codes[j]
  let u = code
  if code < 0
    let u = code + 256
  end
  let bit = floor(u/1) - 2*floor(u/2)
  alterparam b0 = $&bit
  let bit = floor(u/2) - 2*floor(u/4)
  alterparam b1 = $&bit
  let bit = floor(u/4) - 2*floor(u/8)
  alterparam b2 = $&bit
  let bit = floor(u/8) - 2*floor(u/16)
  alterparam b3 = $&bit
  let bit = floor(u/16) - 2*floor(u/32)
  alterparam b4 = $&bit
  let bit = floor(u/32) - 2*floor(u/64)
  alterparam b5 = $&bit
  let bit = floor(u/64) - 2*floor(u/128)
  alterparam b6 = $&bit
  let bit = floor(u/128) - 2*floor(u/256)
  alterparam b7 = $&bit
  let guess = code*2e-3
  let total = 0
  let side = -1
  while side < 2
    let lo = guess - 0.08
    let hi = guess + 0.08
    let pre = guess + side*0.12
    alterparam vpre = $&pre
    let n = 0
    while n < 12
      let mid = (lo + hi)/2
      alterparam vd = $&mid
      reset
      tran 0.5p 0.73n
      let vq = -1
      meas tran vq find v(q) at=725p
      if vq > midrail
        let hi = mid
      else
        let lo = mid
      end
      let n = n + 1
    end
    if abs((lo + hi)/2 - guess) > 0.079
      let edge_hits = edge_hits + 1
    end
    let total = total + (lo + hi)/2
    let side = side + 2
  end
  let thresholds[j] = total/2
  let j = j + 1
end

* straight-line fit and integral nonlinearity
let mc = mean(codes)
let mt = mean(thresholds)
let slope = mean((codes - mc)*(thresholds - mt))/mean((codes - mc)*(codes - mc))
let ref_step_mv = slope*1e3
let ref_offset_mv = (mt - slope*mc)*1e3
let fit = mt + slope*(codes - mc)
let ref_inl_lsb = vecmax(abs(thresholds - fit))/slope
let threshold_mv = thresholds*1e3

print ref_step_mv
print ref_offset_mv
print ref_inl_lsb
print ref_dac_current_ua
print ref_cm_mv
print edge_hits
print codes threshold_mv
.endc

.end
