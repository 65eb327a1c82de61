* delay_cell on-time against vlim at code 3'b100, fed from its own bias mirror
.param drop=0
.csparam vdd={vdd}

* VDDC starts 0.3 V above the row's value and comes down to it by 1.5 ns, as on
* the code bench (delay.sp), and vlim follows it at drop below
Vvddc vddc 0 pwl(0 {vdd+0.3} 0.5n {vdd+0.3} 1.5n {vdd})
Vscell vddc vddc_cell 0
Vvlim vlim_src 0 pwl(0 {vdd+0.3-drop} 0.5n {vdd+0.3-drop} 1.5n {vdd-drop})
Vslim vlim_src vlim 0

* soft bias source from VDDC, within 1% of 10 uA above 0.25 V across it
Bbias vddc ibias I = 10u*(1 - exp(-max(v(vddc, ibias), 0)/0.05))
xbias ibias vbn bgood bgoodb vddc 0 bias_mirror

* arm and pulse latches as in the channel, set through 1 kohm with 0.3 ns edges
Vrearm rearm_src 0 pwl(0 0 2n 0 2.3n {vdd} 8n {vdd} 8.3n 0 75.7n 0 76n {vdd} 81.7n {vdd} 82n 0)
Rrearm rearm_src rearm 1k
Vset set_src 0 pwl(0 0 10n 0 10.3n {vdd} 16n {vdd} 16.3n 0 83.7n 0 84n {vdd} 89.7n {vdd} 90n 0)
Rset set_src set 1k
xarm rearm bgood out outb bgoodb arm armb vddc 0 sr_latch
xpulse set arm out outb bgoodb in inb vddc 0 sr_latch

* both latches start reset and the ramp precharged, a hint to the operating
* point, which at typical failed with the latches alone
.nodeset v(arm)=0 v(armb)={vdd+0.3} v(in)=0 v(inb)={vdd+0.3}
.nodeset v(out)=0 v(outb)={vdd+0.3} v(xdly.ramp)={vdd+0.3-drop} v(xdly.x)=0

* out and outb reset both latches, each with 10 fF of wire
xdly in out outb vddc_cell 0 vbn dly2 dly1 dly0 vlim delay_cell
xwout out 0 cparasitic C=10f
xwoutb outb 0 cparasitic C=10f

* code 3'b100 through 1 kohm
Vdly2 dly2_src 0 {vdd}
Rdly2 dly2_src dly2 1k
Rdly1 dly1 0 1k
Rdly0 dly0 0 1k

.control
set num_threads=1
option method=gear reltol=1e-4

* Nine steps from vddc down, 0.15 V apart, then a bisection for the drop that
* gives the 2.5 ns floor, then one run at 0.5 V for the charge drawn from vlim.
let half = vdd/2
let target = 2.5
let steps = 9
let searches = 6
let drops = vector(steps)*0.15
let ontimes = vector(steps) - 1
set names = ( ontime_drop000_ns ontime_drop150_ns ontime_drop300_ns ontime_drop450_ns ontime_drop600_ns ontime_drop750_ns ontime_drop900_ns ontime_drop1050_ns ontime_drop1200_ns )
let low = -1
let high = -1
let ontime_low = 0
let ontime_high = 0
let charge = -1
let peak = -1
let failed = 0
let run = 0
while run < steps + searches + 1

  * bracket of the floor, found by the steps
  if run = steps
    if low < 0 or high < 0
      echo "no step brackets the $&target ns floor"
      let failed = failed + 1
      let run = steps + searches
    end
  end
  if run < steps
    let value = drops[run]
  else
    let value = 0.5
    if run < steps + searches
      let value = (low + high)/2
    end
  end

  alterparam drop = $&value
  reset
  save v(in) v(out) i(vslim)
  tran 0.02n 115n 0 0.05n

  * on-time of the second pulse
  * A measure that finds no event keeps its -1, which is counted as a failure.
  let t_in = -1
  let t_out = -1
  meas tran t_in when v(in)=$&half rise=2
  if t_in > 0
    meas tran t_out when v(out)=$&half rise=1 td=$&t_in
  end
  if t_out < 0
    echo "no on-time found with vlim $&value V below vddc"
    let failed = failed + 1
  else
    let width = (t_out - t_in)*1e9
    if run < steps
      let ontimes[run] = width
      let slot = run + 1
      echo "$names[$&slot] = $&width"
      if high < 0
        if width < target
          let high = value
          let ontime_high = width
        else
          let low = value
          let ontime_low = width
        end
      end
    end
    if run >= steps and run < steps + searches
      if width < target
        let high = value
        let ontime_high = width
      else
        let low = value
        let ontime_low = width
      end
    end
  end

  * charge and peak current from vlim over the first pulse and its precharge
  if run = steps + searches
    let q_lim = -1
    let i_lim = -1
    meas tran q_lim integ i(vslim) from=9n to=82.7n
    meas tran i_lim max i(vslim) from=9n to=82.7n
    if q_lim <= 0 or i_lim <= 0
      echo "no charge found from vlim"
      let failed = failed + 1
    else
      let charge = q_lim*1e12
      let peak = i_lim*1e6
    end
  end

  destroy all
  let run = run + 1
end

* straight line from the rest on-time to the floor
if failed = 0
  let rest = ontimes[0]
  let floor = low + (high - low)*(ontime_low - target)/(ontime_low - ontime_high)
  let gain = (rest - target)/floor
  let deviation = 0
  let slope_min = gain
  let slope_max = gain
  let previous = 0
  let index = 1
  while index < steps
    if drops[index] < floor
      let error = abs(ontimes[index] - (rest - gain*drops[index]))
      if error > deviation
        let deviation = error
      end
      let slope = (ontimes[index - 1] - ontimes[index])/(drops[index] - drops[index - 1])
      let slope_min = min(slope_min, slope)
      let slope_max = max(slope_max, slope)
      let previous = index
    end
    let index = index + 1
  end
  let slope = (ontimes[previous] - target)/(floor - drops[previous])
  let slope_min = min(slope_min, slope)
  let slope_max = max(slope_max, slope)
  let linearity = deviation/rest*100
  echo "ontime_rest_ns = $&rest"
  echo "ontime_gain_ns_per_v = $&gain"
  echo "ontime_gain_min_ns_per_v = $&slope_min"
  echo "ontime_gain_max_ns_per_v = $&slope_max"
  echo "linearity_pct = $&linearity"
  echo "vlim_floor_drop_v = $&floor"
  echo "precharge_pc = $&charge"
  echo "precharge_peak_ua = $&peak"
end
echo "failed_measures = $&failed"
.endc
.end
