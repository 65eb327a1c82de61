vout_limiter block bench at VDDC = VOUT
.param vref_v=1.1877
.param vhold=2.905
.param refgood_v=3.0
.param reg_en_v=3.0
.param load_on=0
.param tick_delay=1

* VOUT drives both vout and vddc through one meter
Vvout vout 0 {vhold}
Vmeter vout vsup 0
Vref vref 0 {vref_v}
Vrefgood refgood 0 {refgood_v}
Vreg_en reg_en 0 {reg_en_v}
xdut vsup ac_p ac_n vref refgood reg_en vsup 0 vlim clamp vout_limiter
Rac_p ac_p 0 1G
Rac_n ac_n 0 1G
Rclamp clamp 0 1G

* precharge of both delay cells' ramps: 0.3 pC in 3 ns, one cell each half cycle
Bload vlim 0 I = {load_on}*100u*(v(tick) > 0.5)
Vtick tick 0 pulse(0 1 {tick_delay} 0.1n 0.1n 2.8n 36.87n)

.control
set num_threads=1
option method=gear reltol=1e-4 chgtol=1e-12
let failed = 0
set vstep = 3.05
set setpoint = 2.955
set floor_drop = 1.15

* slow ramp through the set point, a hold above it, on through the overvoltage level
* The set point is where vlim has moved 10 mV from rest; the ramp's 60 uV/us
* leaves the integrator a lag of about 1 mV there.
alter @Vvout[pwl] = [ 0 2.92 20u 2.92 1.02m 2.98 1.04m 2.995 1.34m 2.995 1.64m 3.04 ]
save v(vsup) v(vlim) v(xdut.ovf)
tran 0.2u 1.64m 0 0.5u
let drop = v(vsup) - v(vlim)
let half = 1.5
meas tran drop_start find drop at=19u
let target = drop_start + 0.01
let t_set = -1
meas tran t_set when drop=target rise=1
meas tran floor_drop find drop at=1.335m
let t_ov = -1
meas tran t_ov when v(xdut.ovf)=half rise=1
if t_set < 0 or t_set > 1.02m
  echo "no set point found"
  let failed = failed + 1
else
  meas tran setpoint find v(vsup) at=t_set
  echo "setpoint_v = $&setpoint"
  set setpoint = $&setpoint
end
set floor_drop = $&floor_drop
echo "vlim_floor_v = $&floor_drop"
if t_ov < 1.34m
  echo "no overvoltage trip found on the last ramp"
  let failed = failed + 1
else
  meas tran ov_trip find v(vsup) at=t_ov
  echo "ov_trip_v = $&ov_trip"
end

* rest 50 mV below the set point: idle, then loaded, then stepped to 3.05 V in 10 ns
let hold = $setpoint - 0.05
alterparam vhold = $&hold
alterparam load_on = 1
alterparam tick_delay = 3u
reset
alter @Vvout[pwl] = [ 0 $&hold 6u $&hold 6.01u $vstep ]
save v(vsup) v(vlim) i(vmeter)
tran 0.1n 7u 0 0.5n
let drop = v(vsup) - v(vlim)
meas tran idle avg i(vmeter) from=2u to=3u
meas tran rest_drop avg drop from=5.0u to=5.9997u
meas tran rest_peak max drop from=5.0u to=5.9997u
meas tran rest_low min drop from=5.0u to=5.9997u
let idle_ua = idle*1e6
let rest_mv = rest_drop*1e3
let ripple_mv = (rest_peak - rest_low)*1e3
echo "idle_ua = $&idle_ua"
echo "vlim_rest_drop_mv = $&rest_mv"
echo "vlim_precharge_mv = $&ripple_mv"
let target = rest_drop + 0.9*($floor_drop - rest_drop)
let t_floor = -1
meas tran t_floor when drop=target rise=1 from=6u
meas tran ov_state avg i(vmeter) from=6.8u to=7u
let ov_supply_ua = ov_state*1e6
echo "ov_supply_ua = $&ov_supply_ua"
if t_floor < 6u
  echo "vlim did not reach 90% of its way to the floor"
  let failed = failed + 1
else
  let response = (t_floor - 6.005u)*1e9
  echo "ov_response_ns = $&response"
end

* anti-windup: above the overvoltage level with refgood low, then with reg_en low
alterparam load_on = 0
alterparam tick_delay = 1
alterparam vhold = $vstep
alterparam refgood_v = 0
reset
alter @Vvout[pwl] = [ 0 $vstep 1 $vstep ]
save v(vsup) v(vlim)
tran 10n 40u 0 0.1u
let drop = v(vsup) - v(vlim)
meas tran windup_refgood avg drop from=30u to=40u
let windup_refgood_mv = windup_refgood*1e3
echo "windup_refgood_mv = $&windup_refgood_mv"
alterparam refgood_v = 3.0
alterparam reg_en_v = 0
reset
save v(vsup) v(vlim)
tran 10n 40u 0 0.1u
let drop = v(vsup) - v(vlim)
meas tran windup_regen avg drop from=30u to=40u
let windup_regen_mv = windup_regen*1e3
echo "windup_regen_mv = $&windup_regen_mv"

echo "failed_measures = $&failed"
.endc
.end
