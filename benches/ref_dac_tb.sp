ref_dac testbench: slicer threshold against code
.include ../circuits/slicer.sp
.include ../circuits/ref_dac.sp
.include ../circuits/bias.sp

* input common mode set as the summer's, which follows the supply and the resistor spread as the ref_dac's does
.param cm={vdd-0.15*res_scale} vd=0 vpre=0 rsrc=500
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0
.param per=142.857p clk_on=1

* supplies, bias and clock
Vdd vdd 0 {vdd}
Vdac vdac 0 {vdd}
Vss vss 0 0
Ibias vdac ibias 20u
Vclk clk 0 PULSE(0 {clk_on*vdd} 50p 15p 15p {per/2-15p} {per})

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

* supply rejection: the bias block from the reference on its own clean supply, as in the lane, and ref_dacs
* at -41, +41 and 0 on a supply with 30 mVpp of ripple at 100 MHz; the codes come from the rippled rail
* as the logic drives them, and the bias block's other outputs are left open
Vrip vddr 0 dc {vdd} sin({vdd} 15m 100meg 0 0 0)
Vrsup vrs 0 dc {vdd}
Iref vrs iref 50u
Xbias iref open_term open_ctle open_vga open_vgadac open_sume open_sumo open_tap1 open_tap2 ibneg ibpos ibzero
+ open_refeo vddr vss bias
Vineg ibneg ibnegdac 0
* -41 is 11010111, +41 is 00101001
Xneg vddr vddr vddr 0 vddr 0 vddr vddr negp negn ibnegdac vddr vss ref_dac
Xpos vddr 0 0 vddr 0 vddr 0 0 posp posn ibpos vddr vss ref_dac
Xzero 0 0 0 0 0 0 0 0 zerop zeron ibzero vddr vss ref_dac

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
let ref_bias_ua = 0
let ripple_step_mv = 0
let ripple_drift_lsb = 0
let ripple_ok = 0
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
let ref_bias_ua = i(vineg)*1e6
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

* supply rejection, with the slicer's clock held low
* the first 20 ns let the ripple's start settle through the ref_dacs' bias filters; the next 30 ns are
* three ripple periods
alterparam clk_on = 0
reset
tran 20p 50n
let thneg = v(negp) - v(negn)
let thpos = v(posp) - v(posn)
let thzero = v(zerop) - v(zeron)
let neg_mean = 1
let pos_mean = -1
let neg_pp = -1
let pos_pp = -1
let zero_pp = -1
meas tran neg_mean avg thneg from=20n to=50n
meas tran pos_mean avg thpos from=20n to=50n
meas tran neg_pp pp thneg from=20n to=50n
meas tran pos_pp pp thpos from=20n to=50n
meas tran zero_pp pp thzero from=20n to=50n
let rstep = (pos_mean - neg_mean)/82
let worst = neg_pp
if pos_pp > worst
  let worst = pos_pp
end
if zero_pp > worst
  let worst = zero_pp
end
let ripple_ok = 1
if rstep <= 0
  let ripple_ok = 0
end
if neg_pp < 0
  let ripple_ok = 0
end
if pos_pp < 0
  let ripple_ok = 0
end
if zero_pp < 0
  let ripple_ok = 0
end
if ripple_ok = 0
  echo "error: the supply rejection case gave no threshold step or no ripple figure"
  quit 1
end
let ripple_step_mv = rstep*1e3
let ripple_drift_lsb = worst/rstep
print ref_bias_ua
print ripple_step_mv
print ripple_drift_lsb
.endc

.end
