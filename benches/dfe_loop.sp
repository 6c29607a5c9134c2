hesvar dfe loop: first tap from one half's decision to the other half's next sampling edge
.include ../circuits/rx_frontend.sp
.include ../circuits/dfe_half.sp

.param ui=71.4286p edge=20p tclock=100p ck_cm=0.35 ck_amp=0.2
.param tbit0=142p
* h1 at full scale, which settles later than any trained code, because its pair needs a wider gate difference
* to steer the whole current while the falling one of q and qb is held back
.param h1code=31
* first low level at the lane driver's full swing (-0.8 V)
.param low=-0.8 high=0 gaincode=63 taps=1
* the drive leads by the front end's delay to the summers, taken as 20 ps until the first run measures it
.param lead=20p

* supply at the ripple trough
Vsup vdd 0 {vdd-0.015}
Iref vdd iref 50u
Xbias iref ib_term ib_ctle ib_vga ib_vgadac ib_sume ib_sumo ib_tap1 ib_tap2 ib_refde ib_refee ib_refdo ib_refeo vdd 0 bias

* clock from 50 ohm at the lane's levels, held at mid swing until tclock
Vckp clkp 0 PULSE({ck_cm-ck_amp/2} {ck_cm+ck_amp/2} {tclock} {edge} {edge} {ui-edge} {2*ui})
Vstp srcp clkp PULSE({ck_amp/2} 0 {tclock} {edge} {edge} 1 2)
Rsp srcp ckp 50
Vckn clkn 0 PULSE({ck_cm+ck_amp/2} {ck_cm-ck_amp/2} {tclock} {edge} {edge} {ui-edge} {2*ui})
Vstn srcn clkn PULSE({-ck_amp/2} 0 {tclock} {edge} {edge} 1 2)
Rsn srcn ckn 50
Xclk ckp ckn ck0 ck180 dck0 dck180 vdd 0 clock_buffer

* input levels, each changing at the summers half a bit before a launching edge
* the even half's decision rises and falls, then the odd half's, each time with the other half's decision low
* the driver floats, so the termination sets its common mode as it does behind the lane's coupling capacitors
Vdrive drvp drvn PWL(0 {low}
+ {tbit0+7.5*ui-lead-edge/2} {low} {tbit0+7.5*ui-lead+edge/2} {high}
+ {tbit0+11.5*ui-lead-edge/2} {high} {tbit0+11.5*ui-lead+edge/2} {low}
+ {tbit0+16.5*ui-lead-edge/2} {low} {tbit0+16.5*ui-lead+edge/2} {high}
+ {tbit0+20.5*ui-lead-edge/2} {high} {tbit0+20.5*ui-lead+edge/2} {low})
Rdrvp drvp padp 50
Rdrvn drvn padn 50

* front end at its lowest boost, which leaves no slow tail on the input steps
Xfe padp padn vp vn 0 0 0 gain0 gain1 gain2 gain3 gain4 gain5 ib_term ib_ctle ib_vga ib_vgadac vdd 0 rx_frontend

* gain code bits as the logic drives them
Bgain0 gain0 0 V={(vdd-0.015)*(floor(gaincode/1)-2*floor(gaincode/2))}
Bgain1 gain1 0 V={(vdd-0.015)*(floor(gaincode/2)-2*floor(gaincode/4))}
Bgain2 gain2 0 V={(vdd-0.015)*(floor(gaincode/4)-2*floor(gaincode/8))}
Bgain3 gain3 0 V={(vdd-0.015)*(floor(gaincode/8)-2*floor(gaincode/16))}
Bgain4 gain4 0 V={(vdd-0.015)*(floor(gaincode/16)-2*floor(gaincode/32))}
Bgain5 gain5 0 V={(vdd-0.015)*(floor(gaincode/32)-2*floor(gaincode/64))}

* h1 subtracting, h2 idle
Bh1b0 h1b0 0 V={(vdd-0.015)*taps*(floor(h1code/1)-2*floor(h1code/2))}
Bh1b1 h1b1 0 V={(vdd-0.015)*taps*(floor(h1code/2)-2*floor(h1code/4))}
Bh1b2 h1b2 0 V={(vdd-0.015)*taps*(floor(h1code/4)-2*floor(h1code/8))}
Bh1b3 h1b3 0 V={(vdd-0.015)*taps*(floor(h1code/8)-2*floor(h1code/16))}
Bh1b4 h1b4 0 V={(vdd-0.015)*taps*(floor(h1code/16)-2*floor(h1code/32))}
Xtap1 h1b0 h1b1 h1b2 h1b3 h1b4 0 ih1pe ih1ne ih1po ih1no ib_tap1 vdd 0 tap_dac
Xtap2 0 0 0 0 0 0 ih2pe ih2ne ih2po ih2no ib_tap2 vdd 0 tap_dac

* both halves as in the lane, every threshold at code 0
Xeven vp vn qo qbo ih1pe ih1ne ih2pe ih2ne ck0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ib_sume ib_refde ib_refee qe qbe ee eeb sumep sumen vdd 0 dfe_half
Xodd vp vn qe qbe ih1po ih1no ih2po ih2no ck180 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ib_sumo ib_refdo ib_refeo qo qbo eo eob sumop sumon vdd 0 dfe_half

* deserializer input inverters on the four decisions and its clock inverters
.param jarea=1.458e-15 jper=108n
Ndesdep dde qe vdd vdd pmos_lvt l=20n nfin=1 asej={jarea} adej={jarea} psej={jper} pdej={jper}
Ndesden dde qe 0 0 nmos_lvt l=20n nfin=1 asej={jarea} adej={jarea} psej={jper} pdej={jper}
Ndesdop ddo qo vdd vdd pmos_lvt l=20n nfin=1 asej={jarea} adej={jarea} psej={jper} pdej={jper}
Ndesdon ddo qo 0 0 nmos_lvt l=20n nfin=1 asej={jarea} adej={jarea} psej={jper} pdej={jper}
Ndeseep dee ee vdd vdd pmos_lvt l=20n nfin=1 asej={jarea} adej={jarea} psej={jper} pdej={jper}
Ndeseen dee ee 0 0 nmos_lvt l=20n nfin=1 asej={jarea} adej={jarea} psej={jper} pdej={jper}
Ndeseop deo eo vdd vdd pmos_lvt l=20n nfin=1 asej={jarea} adej={jarea} psej={jper} pdej={jper}
Ndeseon deo eo 0 0 nmos_lvt l=20n nfin=1 asej={jarea} adej={jarea} psej={jper} pdej={jper}
Ndesc0p dc0 dck0 vdd vdd pmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}
Ndesc0n dc0 dck0 0 0 nmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}
Ndesc180p dc180 dck180 vdd vdd pmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}
Ndesc180n dc180 dck180 0 0 nmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}
Cw_dde dde 0 {wire_ff*1f*wire_scale*cap_scale}
Cw_ddo ddo 0 {wire_ff*1f*wire_scale*cap_scale}
Cw_dee dee 0 {wire_ff*1f*wire_scale*cap_scale}
Cw_deo deo 0 {wire_ff*1f*wire_scale*cap_scale}
Cw_dc0 dc0 0 {wire_ff*1f*wire_scale*cap_scale}
Cw_dc180 dc180 0 {wire_ff*1f*wire_scale*cap_scale}

* long nets of the lane
Cl_vp vp 0 {3.4*1f*wire_scale*cap_scale}
Cl_vn vn 0 {3.4*1f*wire_scale*cap_scale}
Cl_ck0 ck0 0 {3.2*1f*wire_scale*cap_scale}
Cl_ck180 ck180 0 {3.2*1f*wire_scale*cap_scale}
Cl_dck0 dck0 0 {4*1f*wire_scale*cap_scale}
Cl_dck180 dck180 0 {4*1f*wire_scale*cap_scale}
Cl_qe qe 0 {8.6*1f*wire_scale*cap_scale}
Cl_qo qo 0 {8.6*1f*wire_scale*cap_scale}
Cl_qbe qbe 0 {3.6*1f*wire_scale*cap_scale}
Cl_qbo qbo 0 {3.6*1f*wire_scale*cap_scale}
Cl_ee ee 0 {6*1f*wire_scale*cap_scale}
Cl_eo eo 0 {6*1f*wire_scale*cap_scale}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option klu

* vectors live in the const plot so that they survive each new run; no node may share their names
setplot const
let ui = 71.4286e-12
let tbit0 = 142e-12
compose bits values 8 12 17 21
let inputs = vector(4)
compose levels values (-0.8) 0
compose wanted values (-0.02) 0.02
let reached = vector(2)
let target = 0.08
let code = 4
let summer = 0
let through = 0
let retry = 0
let lead = 20e-12
let tdrive = 0
let before = 0
let after = 0
let midway = 0
let tcross = 0
let half = 0
let tedge = 0
let tnom = 0
let k = 0
let n = 0
let u = 0
let tap = 0
let offset = 0
let gain = 0
let slope = 0
let level = 0
let pass = 0
let passes = 4

* gain code
* the lowest code, in steps of 4, whose operating point with the taps off puts 80 mV on both summers at the
* first level, or else the top code. 80 mV is about the gain loop's target data level and exceeds full-scale
* h1 by more than 20 mV. A fixed code cannot serve, because the front end's gain at one code varies tenfold
* over the corners and their crossings
alterparam taps = 0
let summer = 0
while summer < target
  let level = code
  alterparam gaincode = $&level
  reset
  op
  let summer = -(v(sumep) - v(sumen))
  if -(v(sumop) - v(sumon)) < summer
    let summer = -(v(sumop) - v(sumon))
  end
  echo "gain code $&code puts $&summer V on the summers at the first level"
  if code = 63
    let summer = target
  end
  if summer < target
    let code = code + 4
    if code > 63
      let code = 63
    end
  end
end
alterparam taps = 1
reset

* three coarse runs find the low and high levels that put 20 mV on each launching slicer, the first at -0.8 and
* 0 V, then a Newton step on each level; the last run is the one measured
* the first run must show every launching slicer deciding with the pattern, the falling ones at least 20 mV
* below zero against full-scale h1. Otherwise it is run again 4 codes higher, up to the top code
while pass < passes
  if pass < passes - 1
    tran 2p 1.9n 0.5n 2p
  else
    tran 1p 1.9n 0.5n 1p
  end
  let tdrive = tbit0 + 7.5*ui - lead
  let half = (v(vdd)[0])/2
  let sume = v(sumep) - v(sumen)
  let sumo = v(sumop) - v(sumon)
  let k = 0
  while k < 4
    let n = bits[k]
    let tnom = tbit0 + n*ui - 30e-12
    let tedge = -1
    let u = 1
    if k < 2
      meas tran tedge when v(ck0)=half rise=1 td=tnom
      meas tran u find sume at=tedge
    else
      meas tran tedge when v(ck180)=half rise=1 td=tnom
      meas tran u find sumo at=tedge
    end
    let inputs[k] = u
    if k = 0
      let tbit0 = tedge - n*ui
    end
    let k = k + 1
  end
  let reached[0] = (inputs[1] + inputs[3])/2
  let reached[1] = (inputs[0] + inputs[2])/2
  print levels reached

  let retry = 0
  if pass = 0
    let through = 1
    if inputs[1] > wanted[0]
      let through = 0
    end
    if inputs[3] > wanted[0]
      let through = 0
    end
    if inputs[0] <= 0
      let through = 0
    end
    if inputs[2] <= 0
      let through = 0
    end
    if through = 0
      echo "gain code $&code: the first level does not overcome h1"
      if code < 63
        let retry = 1
        let code = code + 4
        if code > 63
          let code = 63
        end
        let level = code
        alterparam gaincode = $&level
      else
        let retry = 1
        let pass = passes
      end
    end
  end

  if retry = 0
    if pass = 0
      * the odd summer two edges after the first event, with no input and the even decision high
      let tnom = tbit0 + 11*ui - 30e-12
      let tedge = -1
      let u = 1
      meas tran tedge when v(ck180)=half rise=1 td=tnom
      meas tran u find sumo at=tedge
      let tap = (reached[1] - u)/2
      let offset = reached[1] - tap
      let gain = (reached[1] - reached[0])/(levels[1] - levels[0])
      echo "h1 of $&tap V, offset $&offset V and input gain $&gain from the first run"
      let levels = (wanted - offset - tap)/gain

      * the even summer's first step, whose midpoint later runs place half a bit before its launching edge
      let tnom = tdrive - 0.25*ui
      meas tran before find sume at=tnom
      let tnom = tdrive + 1.75*ui
      meas tran after find sume at=tnom
      let midway = (before + after)/2
      let tnom = tdrive - 0.25*ui
      let tcross = -1
      meas tran tcross when sume=midway rise=1 td=tnom
      let lead = tcross - tdrive
      echo "the summers follow the drive by $&lead s"
    else
      * both levels step on the slope between the two of this run, which lie about 40 mV apart in the linear range
      * of the summer with the other half's decision low in both; a slope from the first run's level takes in the
      * vga's compression and overshot at ff with the passives 20 % high
      let slope = gain
      if abs(levels[1] - levels[0]) > 1e-3
        let slope = (reached[1] - reached[0])/(levels[1] - levels[0])
      end
      if slope < gain/4
        let slope = gain
      end
      let k = 0
      while k < 2
        let levels[k] = levels[k] + (wanted[k] - reached[k])/slope
        let k = k + 1
      end
    end
    let level = levels[0]
    alterparam low = $&level
    let level = levels[1]
    alterparam high = $&level
    let level = lead
    alterparam lead = $&level
    let pass = pass + 1
  end

  let level = tbit0
  alterparam tbit0 = $&level
  if pass < passes
    reset
  end
end
echo gain_code $&code > dfe_loop_code.txt
echo overcome $&through >> dfe_loop_code.txt
wrdata dfe_loop.txt v(vdd) v(ck0) v(ck180) v(qe) v(qo) v(sumep) v(sumen) v(sumop) v(sumon)
.endc
.end
