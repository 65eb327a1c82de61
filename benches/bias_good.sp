* bias_mirror: bias-good against VDDC on a slow ramp up and down, IBIAS from VDDC

* The deck drives VDDC itself and ignores the corner's vdd. VDDC ramps from 0
* to 2.0 V in 100 us, holds, and falls back to 0 in 100 us, slowly enough that
* the room detector's 0.1 us lag moves its thresholds by 2 mV. IBIAS comes from
* VDDC through the documented source, 10 uA with 0.2 V or more across it and
* none below (cut), and then through one whose current falls linearly below
* 0.2 V (ibias_linear=1).
.param ibias_linear=0
Vvddc vddc 0 pwl(0 0 100u 2.0 110u 2.0 210u 0)
Bbias vddc ibias_src I = ibias_linear ? 10u*min(1, max(v(vddc, ibias_src), 0)/0.2) : 10u*0.5*(1 + tanh((v(vddc, ibias_src) - 0.2)/0.005))
Vsbias ibias_src ibias 0
xbias ibias vbn bgood bgoodb vddc 0 bias_mirror

* top-level wires of the bias line and both bias-good nets
xwvbn vbn 0 cparasitic C=30f
xwbgood bgood 0 cparasitic C=30f
xwbgoodb bgoodb 0 cparasitic C=30f

.control
set num_threads=1
option method=gear reltol=1e-4
set failed = 0
let law = 0

while law < 2
  alterparam ibias_linear = $&law
  reset
  save v(vddc) v(ibias) v(bgood) i(vsbias)
  tran 10n 210u 0 20n
  let half = v(vddc)/2
  let room = v(vddc) - v(ibias)
  let share = i(vsbias)/10u*100

  * A measure that finds no event keeps its -1, which is counted as a failure.
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(bgood)=half rise=last from=1u to=100u
  meas tran t_fall when v(bgood)=half fall=1 from=110u to=210u
  meas tran bgood_top find v(bgood) at=105u
  set suffix = ""
  if law = 1
    set suffix = _linear
  end
  if t_rise < 0 or t_fall < 0 or bgood_top < 1.8
    echo "bias-good did not rise and fall once each (law $&law)"
    let count = $failed + 1
    set failed = $&count
  else
    meas tran vddc_up find v(vddc) at=t_rise
    meas tran room_up find room at=t_rise
    meas tran share_up find share at=t_rise
    meas tran vddc_down find v(vddc) at=t_fall
    meas tran room_down find room at=t_fall
    meas tran share_down find share at=t_fall

    * rising crossings on the way up, above 0.3 V, where bias-good has a level
    let up = v(bgood) - half
    let crossings = 0
    let step = 1
    let points = length(up)
    let t = time
    while step < points
      let before = step - 1
      if t[step] < 100u and v(vddc)[step] > 0.3 and up[before] < 0 and up[step] >= 0
        let crossings = crossings + 1
      end
      let step = step + 1
    end

    let hysteresis = (vddc_up - vddc_down)*1000
    echo "rise_v$suffix = $&vddc_up"
    echo "rise_room_v$suffix = $&room_up"
    echo "rise_current_pct$suffix = $&share_up"
    echo "fall_v$suffix = $&vddc_down"
    echo "fall_room_v$suffix = $&room_down"
    echo "fall_current_pct$suffix = $&share_down"
    echo "hysteresis_mv$suffix = $&hysteresis"
    echo "rises$suffix = $&crossings"
  end
  destroy all
  let law = law + 1
end
echo "failed_measures = $failed"
.endc
.end
