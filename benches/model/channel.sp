* channel: delay from the trip level, gate pulse and control energy on a driven terminal
.param vddc=3.0 slew=0.13e9 trip=0.3
.param freq=13.56e6 omega={6.283185307*freq} period={1/freq} tstop={3.25/freq}

* The source is the rectifier's terminal for the amplitude that gives this slew
* at the zero crossing: VDDC minus the differential sine while this terminal
* is low, and 0.57 of the other terminal's dip above VDDC while it is high.
.param amplitude={sqrt(slew*slew/(omega*omega) + vddc*vddc)}
.csparam vcontrol={vddc}
.csparam trip={trip}
.csparam period={period}
.csparam tstop={tstop}

* control supply through 2 ohm, up from 0 V in 5 ns
Vsupply supply 0 pwl(0 0 5n {vddc})
Rsupply supply rail 2
Vscontrol rail vddc 0

* coil terminal through 9.1 ohm, first dip left out
Bdrive drive 0 V = v(supply) + {amplitude}*min(0, sin(2*pi*{freq}*time) + u({period} - time))
+ + 0.57*max(0, {amplitude}*sin(2*pi*{freq}*time) - {vddc})
Rsource drive ac 9.1

* switch current probe
Vspgnd 0 pgnd 0

* bias line as the bias mirror makes it, fed from outside the measured supply
Bbias rail vbn I = 10u*(1 - exp(-max(v(rail, vbn), 0)/0.05))
XMbias vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XCbias vbn 0 cap_cmim w=18u l=18u m=1

* bias-good released after 60 ns through 1 kohm
Vgood good_src 0 pwl(0 0 60n 0 60.3n {vddc})
Vgoodb goodb_src 0 pwl(0 0 5n {vddc} 60n {vddc} 60.3n 0)
Rgood good_src bgood 1k
Rgoodb goodb_src bgoodb 1k

* code 3'b100 through 1 kohm, other channel held off
Rdly2 dly2 rail 1k
Rdly1 dly1 0 1k
Rdly0 dly0 0 1k
Rother other_on 0 1k

xdut ac vddc 0 pgnd vbn bgood bgoodb dly2 dly1 dly0 gate_on other_on vddc channel

* macro wiring outside the channel
xwvbn vbn 0 cparasitic C=30f
xwbgood bgood 0 cparasitic C=30f
xwbgoodb bgoodb 0 cparasitic C=30f
xwon gate_on 0 cparasitic C=30f
xwother other_on 0 cparasitic C=30f
xwac ac 0 cparasitic C=50f

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
save v(drive) v(ac) v(vddc) v(xdut.ng) v(xdut.arm) i(vscontrol) i(vspgnd)
tran 0.02n $&tstop 0 0.1n

let half = vcontrol/2
let low = 0.1*vcontrol
let top = 0.9*vcontrol
let power = v(vddc)*i(vscontrol)

* the second fired dip and the whole cycle around it, from the middle of the
* other terminal's dip
let start = tstop - period
let t_trip = -1
let t_zero = -1
let t_on = -1
let t_off = -1
meas tran t_trip when v(drive)=$&trip fall=1 from=$&start
meas tran t_zero when v(drive)=0 fall=1 from=$&start
meas tran t_on when v(xdut.ng)=$&half rise=1 from=$&start
meas tran t_off when v(xdut.ng)=$&half fall=1 from=$&start
if t_trip < 0 or t_zero < 0 or t_on < t_trip or t_off < t_on
  echo "error: no gate pulse after the source crosses the trip level"
else
  let delay = (t_on - t_trip)*1e9
  let close = (t_on - t_zero)*1e9
  let ontime = (t_off - t_on)*1e9
  echo "delay_ns = $&delay"
  echo "close_ns = $&close"
  echo "ontime_ns = $&ontime"
end

* gate edges, 10 to 90% of VDDC
let t_low = -1
let t_top = -1
let t_fall_top = -1
let t_fall_low = -1
meas tran t_low when v(xdut.ng)=$&low rise=1 from=$&start
meas tran t_top when v(xdut.ng)=$&top rise=1 from=$&start
meas tran t_fall_top when v(xdut.ng)=$&top fall=1 from=$&start
meas tran t_fall_low when v(xdut.ng)=$&low fall=1 from=$&start
if t_low < 0 or t_top < t_low or t_fall_top < t_top or t_fall_low < t_fall_top
  echo "error: no whole gate pulse in the last cycle"
else
  let rise_time = (t_top - t_low)*1e9
  let fall_time = (t_fall_low - t_fall_top)*1e9
  echo "gate_rise_ns = $&rise_time"
  echo "gate_fall_ns = $&fall_time"
end

* supply while armed and waiting, then over the whole cycle
* The idle stretch starts 8 ns after the re-arm, once the comparator's bias has
* settled, and ends where the terminal starts to fall.
let fall_start = tstop - 0.75*period
let previous = start - period/2
let t_armed = -1
meas tran t_armed when v(xdut.arm)=$&half rise=1 from=$&previous
let idle_start = t_armed + 8e-9
let p_idle = -1
let e_cycle = -1
let armed_first = -1
let armed_last = -1
meas tran p_idle avg power from=$&idle_start to=$&fall_start
meas tran e_cycle integ power from=$&start to=$&tstop
meas tran armed_first find v(xdut.arm) at=$&start
meas tran armed_last find v(xdut.arm) at=$&tstop
if t_armed < 0 or idle_start > fall_start - 5e-9
  echo "error: no armed and idle stretch before the last dip"
else
  if p_idle < 0 or e_cycle < 0 or armed_first < top or armed_last < top
    echo "error: the cycle does not start and end armed"
  else
    let idle_uw = p_idle*1e6
    let pulse_pj = (e_cycle - p_idle*period)*1e12
    echo "idle_uw = $&idle_uw"
    echo "pulse_pj = $&pulse_pj"
  end
end

* gate pulses over the run, one for each dip after bias-good
let high = v(xdut.ng) gt half
let last = length(high) - 1
let before = last - 1
let steps = high[1,$&last] - high[0,$&before]
let rises = steps gt 0
let pulses = mean(rises)*length(rises)
echo "pulses = $&pulses"
if pulses <> 2
  echo "error: $&pulses gate pulses over the two dips after bias-good"
end

let v_drive = v(drive)
let v_ac = v(ac)
let v_gate = v(xdut.ng)
let v_arm = v(xdut.arm)
let p_control = power
let i_switch = i(vspgnd)
wrdata channel.dat v_drive v_ac v_gate v_arm p_control i_switch
.endc
.end
