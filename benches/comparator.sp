* cg_comparator trip level, delay at two slews and re-arm, in its channel timing
.param per=73.7n vh={vdd+0.1} vl=-0.25
.param ramp=1e6 fast=0.12e9 slow=0.07e9
.param tsz={15n+0.4/ramp} tz1={tsz+65n} tz2={tz1+per} tstop={tz2+per/2+20n}
.param ten1={tsz+27n} ten2={tz1+per/2+2n} ten3={tz2+per/2+2n}
.csparam vdd={vdd}
.csparam tsz={tsz}
.csparam tz1={tz1}
.csparam tz2={tz2}
.csparam ten1={ten1}
.csparam ten2={ten2}
.csparam ten3={ten3}
.csparam tstop={tstop}

Vvddc vddc 0 {vdd}

* soft bias source from VDDC, within 1% of 10 uA above 0.25 V across it
Bbias vddc ibias I = 10u*(1 - exp(-max(v(vddc, ibias), 0)/0.05))
xbias ibias vbn bgood bgoodb vddc 0 bias_mirror

* terminal through 100 ohm
* First a 1 mV/ns ramp from 0.45 V to 0.05 V, which gives the static trip level,
* then one fall at each slew with its zero crossing at tz1 and tz2. The last
* return stops at VDDC - 0.25 V, the lowest level at which the re-arm sense
* lets the channel re-enable the comparator. The ramp reads the trip level a
* few mV below a DC sweep (7 mV at 1.2 V, slow_cold), which keeps the run short.
Vac ac_src 0 pwl(0 {vh} 10n {vh} 15n 0.45 {tsz} 0.05 {tsz+5n} {vl} {tsz+20n} {vl} {tsz+25n} {vh}
+ {tz1-0.6/fast-5n} {vh} {tz1-0.6/fast} 0.6 {tz1+0.25/fast} {vl} {tz1+per/2-5n} {vl} {tz1+per/2} {vh}
+ {tz2-0.6/slow-5n} {vh} {tz2-0.6/slow} 0.6 {tz2+0.25/slow} {vl} {tz2+per/2-5n} {vl} {tz2+per/2} {vdd-0.25}
+ {tz2+per/2+15n} {vdd-0.25} {tz2+per/2+20n} {vh})
Rac ac_src ac 100

* arm: off 8 ns after each crossing as the pulse ends, on again 2 ns after the terminal is back
Ven en_src 0 pwl(0 {vdd} {tsz+10n} {vdd} {tsz+10.3n} 0 {ten1} 0 {ten1+0.3n} {vdd}
+ {tz1+8n} {vdd} {tz1+8.3n} 0 {ten2} 0 {ten2+0.3n} {vdd}
+ {tz2+8n} {vdd} {tz2+8.3n} 0 {ten3} 0 {ten3+0.3n} {vdd})
Ren en_src en 1k

* end of pulse, resetting the pulse latch at the start and with each arm drop
Vdly dly_src 0 pwl(0 0 2n 0 2.3n {vdd} 6n {vdd} 6.3n 0
+ {tsz+10n} 0 {tsz+10.3n} {vdd} {tsz+16n} {vdd} {tsz+16.3n} 0
+ {tz1+8n} 0 {tz1+8.3n} {vdd} {tz1+14n} {vdd} {tz1+14.3n} 0
+ {tz2+8n} 0 {tz2+8.3n} {vdd} {tz2+14n} {vdd} {tz2+14.3n} 0)
Rdly dly_src dly 1k
Bdlyb dlyb 0 V = {vdd} - v(dly)

xcmp ac vddc 0 vbn en out cg_comparator

* next stage: pulse latch s input and the 10 fF wire
xpulse out vddc dly dlyb bgoodb pulse pulseb vddc 0 sr_latch
xwire out 0 cparasitic C=10f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(ac) v(out)
tran 0.02n $&tstop 0 0.05n

let half = vdd/2
let failed = 0

* static trip level from the ramp
let t_static = -1
let trip_level = -1
meas tran t_static when v(out)=$&half rise=1 to=$&tsz
if t_static < 0
  echo "out did not rise on the ramp"
  let failed = failed + 1
else
  meas tran trip_level find v(ac) at=$&t_static
  echo "trip_static_v = $&trip_level"
end

* delay and lead at each slew
* The lead is positive when out rises before the terminal crosses zero.
set slews = ( fast slow )
let zero = tz1
let index = 1
while index < 3
  let start = zero - 20e-9
  let t_out = -1
  let t_trip = -1
  let t_zero = -1
  meas tran t_out when v(out)=$&half rise=1 from=$&start
  meas tran t_trip when v(ac)=$&trip_level fall=1 from=$&start
  meas tran t_zero when v(ac)=0 fall=1 from=$&start
  if t_out < 0 or t_trip < 0
    echo "no delay found at the $slews[$&index] slew"
    let failed = failed + 1
  else
    let delay = (t_out - t_trip)*1e9
    echo "delay_$slews[$&index]_ns = $&delay"
  end
  if t_out < 0 or t_zero < 0
    echo "no lead found at the $slews[$&index] slew"
    let failed = failed + 1
  else
    let lead = (t_zero - t_out)*1e9
    echo "lead_$slews[$&index]_ns = $&lead"
    if index = 2
      meas tran trip_v find v(ac) at=$&t_out
    end
  end
  let zero = tz2
  let index = index + 1
end

* out pulses over the run, expected one for each of the three falls
let high = v(out) gt half
let last = length(high) - 1
let before = last - 1
let steps = high[1,$&last] - high[0,$&before]
let rises = steps gt 0
let fires = mean(rises)*length(rises)
echo "fires = $&fires"

* out pulses within 10 ns of each re-enable
let rearm_fires = 0
let reenable = vector(3)
let reenable[0] = ten1
let reenable[1] = ten2
let reenable[2] = ten3
let index = 0
while index < 3
  let window_start = reenable[index]
  let window_end = window_start + 10e-9
  let peak = -1
  meas tran peak max v(out) from=$&window_start to=$&window_end
  if peak = -1
    echo "no window after re-enable $&index"
    let failed = failed + 1
  end
  if peak gt half
    let rearm_fires = rearm_fires + 1
  end
  let index = index + 1
end
echo "rearm_fires = $&rearm_fires"
echo "failed_measures = $&failed"
.endc
.end
