dfe_loop: summers of 0.02 a gain code per volt across the pads and h1 against the other half, flops 30 ps after each edge
.param ui=71.4286p edge=20p tbit0=142p low=-0.8 high=0 gaincode=63 taps=1 lead=20p h1=0.05
vsup vdd 0 0.7
vck0 ck0 0 PULSE(0 0.7 {tbit0-0.5*edge} {edge} {edge} {ui-edge} {2*ui})
vck180 ck180 0 PULSE(0 0.7 {tbit0+ui-0.5*edge} {edge} {edge} {ui-edge} {2*ui})

* driver into 100 ohm, then a 10 ps pole
Vdrive drvp drvn PWL(0 {low}
+ {tbit0+7.5*ui-lead-edge/2} {low} {tbit0+7.5*ui-lead+edge/2} {high}
+ {tbit0+11.5*ui-lead-edge/2} {high} {tbit0+11.5*ui-lead+edge/2} {low}
+ {tbit0+16.5*ui-lead-edge/2} {low} {tbit0+16.5*ui-lead+edge/2} {high}
+ {tbit0+20.5*ui-lead-edge/2} {high} {tbit0+20.5*ui-lead+edge/2} {low})
Rdrvp drvp padp 50
Rdrvn drvn padn 50
rterm padp padn 100
rcmp padp 0 1k
rcmn padn 0 1k
bin in 0 v={v(padp) - v(padn)}
rin in inf 10k
cin inf 0 1f

* each summer carries 2*0.01*code of the pad voltage and h1 against the other half's decision, through an 8 ps pole
bse se 0 v={2*0.01*gaincode*v(inf) + h1*taps*(1 - 2*v(qo)/0.7)}
bso so 0 v={2*0.01*gaincode*v(inf) + h1*taps*(1 - 2*v(qe)/0.7)}
rse se sef 8k
cse sef 0 1f
rso so sof 8k
cso sof 0 1f
bsep sumep 0 v={0.35 + v(sef)/2}
bsen sumen 0 v={0.35 - v(sef)/2}
bsop sumop 0 v={0.35 + v(sof)/2}
bson sumon 0 v={0.35 - v(sof)/2}

* decisions
bsigne signe 0 v={v(sef) > 0 ? 1 : 0}
bsigno signo 0 v={v(sof) > 0 ? 1 : 0}
aine [signe signo ck0 ck180] [de do ce co] sense
aflope de ce null null qed qbed flop
aflopo do co null null qod qbod flop
aoute [qed qod] [qe qo] drive
.model sense adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high=0.7 t_rise=5p t_fall=5p)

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
