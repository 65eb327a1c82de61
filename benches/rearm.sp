* rearm_sense delays, swing and bounce rejection, driving the arm latch
.param vh={vdd+0.1} vl=-0.3
.csparam vdd={vdd}

Vvddc vddc 0 {vdd}

* soft bias source from VDDC, within 1% of 10 uA above 0.25 V across it
Bbias vddc ibias I = 10u*(1 - exp(-max(v(vddc, ibias), 0)/0.05))
xbias ibias vbn bgood bgoodb vddc 0 bias_mirror

* terminal through 100 ohm with 2 ns edges
* Up at 20 ns and down at 60 ns, then 5 ns bounces to 0.8 V at 100 ns and to
* VDDC/2 at 130 ns, as the terminal rings after the switch opens.
Vac ac_src 0 pwl(0 {vl} 20n {vl} 22n {vh} 60n {vh} 62n {vl}
+ 100n {vl} 102n 0.8 107n 0.8 109n {vl} 130n {vl} 132n {vdd/2} 137n {vdd/2} 139n {vl})
Rac ac_src ac 100

xsense ac vddc 0 out vbn rearm_sense

* next stage: arm latch s input and the 5 fF wire
* The latch is reset at the start and again at 70 ns, where the pulse would end.
Vdly dly_src 0 pwl(0 0 2n 0 2.3n {vdd} 8n {vdd} 8.3n 0 70n 0 70.3n {vdd} 76n {vdd} 76.3n 0)
Rdly dly_src dly 1k
Bdlyb dlyb 0 V = {vdd} - v(dly)
xarm out bgood dly dlyb bgoodb arm armb vddc 0 sr_latch
xwire out 0 cparasitic C=5f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(ac) v(out) v(arm)
tran 0.02n 160n 0 0.05n

let half = vdd/2
let sense = vdd - 0.25
let failed = 0

* delays from the terminal at VDDC - 0.25 V
let t_ac_rise = -1
let t_out_rise = -1
let t_ac_fall = -1
let t_out_fall = -1
meas tran t_ac_rise when v(ac)=$&sense rise=1 from=15n
meas tran t_out_rise when v(out)=$&half rise=1 from=15n
meas tran t_ac_fall when v(ac)=$&sense fall=1 from=55n
meas tran t_out_fall when v(out)=$&half fall=1 from=55n
if t_ac_rise < 0 or t_out_rise < 0
  echo "out did not rise"
  let failed = failed + 1
else
  let rise = (t_out_rise - t_ac_rise)*1e9
  echo "rise_delay_ns = $&rise"
end
if t_ac_fall < 0 or t_out_fall < 0
  echo "out did not fall"
  let failed = failed + 1
else
  let fall = (t_out_fall - t_ac_fall)*1e9
  echo "fall_delay_ns = $&fall"
end

* swing, bounces
meas tran out_high_v min v(out) from=40n to=60n
meas tran out_low_v max v(out) from=80n to=100n
meas tran bounce_v max v(out) from=100n to=160n

* The arm latch must have set on the real return and been reset before the
* bounces, or the bounce result says nothing.
let t_armed = -1
meas tran t_armed when v(arm)=$&half rise=1 from=15n to=70n
meas tran arm_before max v(arm) from=90n to=100n
meas tran arm_bounce max v(arm) from=100n to=160n
if t_armed < 0 or arm_before gt half
  echo "arm latch did not set on the return or did not reset"
  let failed = failed + 1
else
  let armed_after_bounce = arm_bounce gt half
  echo "armed_after_bounce = $&armed_after_bounce"
end
echo "failed_measures = $&failed"
.endc
.end
