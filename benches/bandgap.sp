* bandgap reference: spread at VDDC 3.0 V, start-up on a 2 us ramp, 0.3 V supply step, refgood against a pulled vref

* The deck drives VDDC itself and ignores the corner's vdd: one run ramps 0 to
* 1.7 V in 2 us and steps to 2.0 V at 2.5 us, a second holds 3.0 V, and four
* more hold 3.0 V for 8 us with vref pulled down or up through a resistor.
Vvddc vddc 0 pwl(0 0 2u 1.7 2.5u 1.7 2.51u 2.0 4u 2.0)
Vsense vddc vddc_cell 0
xbandgap vddc_cell 0 vref refgood bandgap
Cgate vref 0 0.2p
Rdown vref 0 1e15
Rup vref vddc 1e15

.control
set num_threads=1
option method=gear reltol=1e-4
set vref_typ = 1.18802
set failed = 0

* Counts and the 3.0 V value travel in shell variables, since destroy all
* clears every vector that a run made.

* start-up run
save v(vref) v(refgood) v(vddc) i(vsense)
tran 2n 4u 0 5n
let v_settled = -1
let v_ramp = -1
meas tran v_settled avg v(vref) from=3.8u to=4u
meas tran v_ramp find v(vref) at=2u
meas tran step_high max v(vref) from=3.51u to=4u
meas tran step_low min v(vref) from=3.51u to=4u
meas tran refgood_end avg v(refgood) from=3.8u to=4u
if v_settled <= 0 or v_ramp < 0
  echo "no settled or ramp value of vref"
  let count = $failed + 1
  set failed = $&count
else
  let ramp_error = 100*abs(v_ramp - v_settled)/v_settled
  let step_error = 100*max(abs(step_high - v_settled), abs(step_low - v_settled))/v_settled
  echo "vref_ramp_error_pct = $&ramp_error"
  echo "vref_step_error_pct = $&step_error"
end

* refgood high at the end of the run; only then is its rising edge looked for
if refgood_end < 1.0
  echo "refgood_rises = 0"
else
  echo "refgood_rises = 1"
  meas tran t_good when v(refgood)=0.8 rise=1
  meas tran v_good find v(vref) at=t_good
  let good_error = 100*(v_good - v_settled)/v_settled
  let t_good_us = t_good*1e6
  echo "refgood_rise_us = $&t_good_us"
  echo "vref_at_refgood_error_pct = $&good_error"
end
destroy all

* VDDC 3.0 V
alter @Vvddc[pwl] = [ 0 0 1u 3.0 4u 3.0 ]
save v(vref) v(refgood) i(vsense)
tran 2n 4u 0 5n
let vref_hold_avg = -1
let rg_high = -1
let i_idle = -1
meas tran vref_hold_avg avg v(vref) from=3.8u to=4u
meas tran rg_high avg v(refgood) from=3.8u to=4u
meas tran i_idle avg i(vsense) from=3.5u to=4u
set vref_hold = -1
if vref_hold_avg <= 0 or i_idle <= 0
  echo "no vref or supply current at 3.0 V"
  let count = $failed + 1
  set failed = $&count
else
  let vref_error = 100*(vref_hold_avg - $vref_typ)/$vref_typ
  let idle = i_idle*1e6
  echo "vref_v = $&vref_hold_avg"
  echo "vref_error_pct = $&vref_error"
  echo "idle_ua = $&idle"
  echo "refgood_v = $&rg_high"
  set vref_hold = $&vref_hold_avg
end
destroy all

* vref pulled off its value: refgood must stay low beyond 2% and be high within 1%
* A case that cannot be measured leaves the count unprinted, so its row fails.
set window_errors = 0
set window_failed = 0
foreach case 1 2 3 4
  if $case = 1
    set pull = down_near
    alter rdown = 39e6
  end
  if $case = 2
    set pull = down_far
    alter rdown = 11e6
  end
  if $case = 3
    set pull = up_near
    alter rdown = 1e15
    alter rup = 60e6
  end
  if $case = 4
    set pull = up_far
    alter rup = 17e6
  end
  save v(vref) v(refgood)
  tran 2n 8u 0 5n
  let v_pulled = -1
  let rg_pulled = -1
  meas tran v_pulled avg v(vref) from=7.8u to=8u
  meas tran rg_pulled avg v(refgood) from=7.5u to=8u
  if v_pulled <= 0 or $vref_hold <= 0
    echo "no pulled vref for $pull"
    let count = $failed + 1
    set failed = $&count
    set window_failed = 1
  else
    let pull_error = 100*(v_pulled - $vref_hold)/$vref_hold
    let pull_good = 0
    if rg_pulled > 1.5
      let pull_good = 1
    end
    echo "pull_{$pull}_error_pct = $&pull_error"
    echo "pull_{$pull}_refgood = $&pull_good"
    let wrong = 0
    if abs(pull_error) > 2 and pull_good = 1
      let wrong = 1
    end
    if abs(pull_error) < 1 and pull_good = 0
      let wrong = 1
    end
    let count = $window_errors + wrong
    set window_errors = $&count
  end
  destroy all
end
if $window_failed = 0
  echo "refgood_window_errors = $window_errors"
end
echo "failed_measures = $failed"
.endc
.end
