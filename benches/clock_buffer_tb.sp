clock buffer testbench: 7 GHz differential clock into clock_buffer, slicer and deserializer loads

.include ../circuits/clock_buffer.sp

.param period=142.857p edge=20p tstart=100p
.param ck_cm=0.35 ck_amp=0.2

* supply, ripple added by alter in the second run
Vdd vdd ripple {vdd}
Vripple ripple 0 SIN(0 0 100meg)
Ehalf half 0 vdd 0 0.5

* clock source
* The second source of each side cancels half a swing until tstart, so both pins sit at ck_cm
* for the operating point and the square wave starts from mid swing.
Vckp clkp 0 PULSE({ck_cm-ck_amp/2} {ck_cm+ck_amp/2} {tstart} {edge} {edge} {period/2-edge} {period})
Vstp srcp clkp PULSE({ck_amp/2} 0 {tstart} {edge} {edge} 1 2)
Rsp srcp ckp 50
Vckn clkn 0 PULSE({ck_cm+ck_amp/2} {ck_cm-ck_amp/2} {tstart} {edge} {edge} {period/2-edge} {period})
Vstn srcn clkn PULSE({-ck_amp/2} 0 {tstart} {edge} {edge} 1 2)
Rsn srcn ckn 50

Xdut ckp ckn ck0 ck180 dck0 dck180 vdd 0 clock_buffer

* loads: two slicers' clock pins (5.5 fF each at tt) on each slicer clock, the deserializer's on the others, then
* the lane's long nets
Cl0 ck0 0 11f
Cl180 ck180 0 11f
Cld0 dck0 0 10f
Cld180 dck180 0 10f
Cwire0 ck0 0 {3.2*1f*wire_scale*cap_scale}
Cwire180 ck180 0 {3.2*1f*wire_scale*cap_scale}
Cwired0 dck0 0 {4*1f*wire_scale*cap_scale}
Cwired180 dck180 0 {4*1f*wire_scale*cap_scale}

.control
set noaskquit
let period = 142.857e-12
let tstart = 100e-12
let failures = 0

* steady state
tran 0.2p 4.5n 0 1p
let vdiff = v(ckp) - v(ckn)
let tfirst = tstart + 14*period - 10e-12
let ncycle = 14
let tlast = tfirst + ncycle*period
meas tran vsupply avg v(vdd) from=$&tfirst to=$&tlast
meas tran isupply avg i(vdd) from=$&tfirst to=$&tlast
let v10 = 0.1*vsupply
let v90 = 0.9*vsupply

let delay_sum = 0
let delayd_sum = 0
let high0_sum = 0
let high180_sum = 0
let highd0_sum = 0
let highd180_sum = 0
let skew_sum = 0
let skewd_sum = 0
let k = 1
while k <= ncycle
  let tcross = -1
  let tr0 = -1
  let tf0 = -1
  let tr180 = -1
  let tf180 = -1
  let trd0 = -1
  let tfd0 = -1
  let trd180 = -1
  let tfd180 = -1
  meas tran tcross when vdiff=0 rise=$&k td=$&tfirst
  meas tran tr0 when v(ck0)=v(half) rise=$&k td=$&tfirst
  meas tran tf0 when v(ck0)=v(half) fall=1 td=$&tr0
  meas tran tr180 when v(ck180)=v(half) rise=1 td=$&tr0
  meas tran tf180 when v(ck180)=v(half) fall=1 td=$&tr180
  meas tran trd0 when v(dck0)=v(half) rise=$&k td=$&tfirst
  meas tran tfd0 when v(dck0)=v(half) fall=1 td=$&trd0
  meas tran trd180 when v(dck180)=v(half) rise=1 td=$&trd0
  meas tran tfd180 when v(dck180)=v(half) fall=1 td=$&trd180
  if tcross < 0 | tr0 < 0 | tf0 < 0 | tr180 < 0 | tf180 < 0 | trd0 < 0 | tfd0 < 0 | trd180 < 0 | tfd180 < 0
    let failures = failures + 1
  end
  let delay_sum = delay_sum + tr0 - tcross
  let delayd_sum = delayd_sum + trd0 - tcross
  let high0_sum = high0_sum + tf0 - tr0
  let high180_sum = high180_sum + tf180 - tr180
  let highd0_sum = highd0_sum + tfd0 - trd0
  let highd180_sum = highd180_sum + tfd180 - trd180
  let skew_sum = skew_sum + tr180 - tr0 - period/2
  let skewd_sum = skewd_sum + trd180 - trd0 - period/2
  let k = k + 1
end

* edges, 10 to 90 %
let edge_worst = 0
foreach node ck0 ck180 dck0 dck180
  let trise = -1
  let tfall = -1
  let tlow = -1
  let thigh = -1
  meas tran tlow when v($node)=$&v10 rise=1 td=$&tfirst
  meas tran trise when v($node)=$&v90 rise=1 td=$&tlow
  meas tran thigh when v($node)=$&v90 fall=1 td=$&tfirst
  meas tran tfall when v($node)=$&v10 fall=1 td=$&thigh
  if tlow < 0 | trise < 0 | thigh < 0 | tfall < 0
    let failures = failures + 1
  end
  let trise = trise - tlow
  let tfall = tfall - thigh
  if trise > edge_worst
    let edge_worst = trise
  end
  if tfall > edge_worst
    let edge_worst = tfall
  end
end

let duty_ck0_pct = 100*high0_sum/(ncycle*period)
let duty_ck180_pct = 100*high180_sum/(ncycle*period)
let duty_dck0_pct = 100*highd0_sum/(ncycle*period)
let duty_dck180_pct = 100*highd180_sum/(ncycle*period)
let skew_ps = abs(1e12*skew_sum/ncycle)
let dck_skew_ps = abs(1e12*skewd_sum/ncycle)
let delay_ps = 1e12*delay_sum/ncycle
let dck_delay_ps = 1e12*delayd_sum/ncycle
let rise_ps = 1e12*edge_worst
let power_uw = -1e6*isupply*vsupply

* start-up from mid swing
* A cycle is good when its ck0 rise follows the input crossing by the steady delay within 1 ps, its
* high time is within 2 ps of the steady one and ck180 rises half a period after ck0 within 2 ps.
* start_ps is the time from the source start to the crossing of the first cycle after which every
* cycle up to ncheck is good.
let delay_steady = delay_sum/ncycle
let high_steady = high0_sum/ncycle
let ncheck = 12
let start_ps = -1
let m = 0
while m <= ncheck
  let tcross = tstart
  if m > 0
    let tcross = -1
    let twindow = tstart + m*period - 5e-12
    meas tran tcross when vdiff=0 rise=1 td=$&twindow
  end
  let tr0 = -1
  let tf0 = -1
  let tr180 = -1
  meas tran tr0 when v(ck0)=v(half) rise=1 td=$&tcross
  meas tran tf0 when v(ck0)=v(half) fall=1 td=$&tr0
  meas tran tr180 when v(ck180)=v(half) rise=1 td=$&tr0
  if tcross < 0 | tr0 < 0 | tf0 < 0 | tr180 < 0
    let failures = failures + 1
  end
  let late = abs(tr0 - tcross - delay_steady)
  let width = abs(tf0 - tr0 - high_steady)
  let phase = abs(tr180 - tr0 - period/2)
  if late > 1e-12 | width > 2e-12 | phase > 2e-12
    let start_ps = -1
  else
    if start_ps < 0
      let start_ps = 1e12*(tcross - tstart)
    end
  end
  let m = m + 1
end
if start_ps < 0
  let start_ps = 1e12*(ncheck + 1)*period
end

echo "duty_ck0_pct = $&duty_ck0_pct"
echo "duty_ck180_pct = $&duty_ck180_pct"
echo "duty_dck0_pct = $&duty_dck0_pct"
echo "duty_dck180_pct = $&duty_dck180_pct"
echo "skew_ps = $&skew_ps"
echo "dck_skew_ps = $&dck_skew_ps"
echo "delay_ps = $&delay_ps"
echo "dck_delay_ps = $&dck_delay_ps"
echo "rise_ps = $&rise_ps"
echo "power_uw = $&power_uw"
echo "start_ps = $&start_ps"

* supply ripple, 30 mVpp at 100 MHz
alter @vripple[sin] = [ 0 15m 100meg ]
tran 0.2p 11.4n 0 1p
let vdiff = v(ckp) - v(ckn)
let tbegin = tstart + 7*period - 5e-12
let nripple = 70
let delay_min = 1
let delay_max = -1
let k = 1
while k <= nripple
  let tcross = -1
  let tr0 = -1
  meas tran tcross when vdiff=0 rise=$&k td=$&tbegin
  meas tran tr0 when v(ck0)=v(half) rise=1 td=$&tcross
  if tcross < 0 | tr0 < 0
    let failures = failures + 1
  end
  let delay = tr0 - tcross
  if delay < delay_min
    let delay_min = delay
  end
  if delay > delay_max
    let delay_max = delay
  end
  let k = k + 1
end
let ripple_delay_pp_ps = 1e12*(delay_max - delay_min)

echo "ripple_delay_pp_ps = $&ripple_delay_pp_ps"
if failures > 0
  echo "error: $&failures measures failed"
  quit 1
end
quit
.endc
.end
