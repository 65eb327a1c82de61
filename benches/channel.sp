* channel: switch on-time, closing time and conduction on a driven coil terminal

* vdd is the coil amplitude, as on the whole-circuit benches, and VDDC the
* output that it gives at typical (VCR 0.897).
.param freq=13.56e6
.param vcontrol={0.897*vdd} middle={1.1615*vdd} swing={1.257*vdd}
.param period={1/freq} tstop={4/freq}
.csparam vcontrol={vcontrol}
.csparam period={period}
.csparam tstop={tstop}

* control supply through 2 ohm, up from 0 V in 5 ns
Vsupply supply 0 pwl(0 0 5n {vcontrol})
Rsupply supply vddc 2

* coil terminal through 9.1 ohm
* The source is a sine clipped at VDDC, which rides up by 0.57 of the other
* terminal's dip while the PMOS pair conducts. Its middle, swing and the 9.1 ohm
* are fitted to the terminal in the steady bench at typical, 3.3 V, 1 kohm:
* 0.135 V/ns at the zero crossing, 9.2 ns below ground, so that the switch
* current ends with the on-time as in the rectifier, a 17 mA peak, and 0.18 V
* above VDDC.
* The first dip is left out while the bias line charges and bias-good holds
* both latches clear.
Bdrive drive 0 V = min(v(supply), {middle} + {swing}*(sin(2*pi*{freq}*time) + u({period} - time)))
+ + 0.57*max(0, {swing}*sin(2*pi*{freq}*time) - {middle})
Rsource drive ac 9.1

* switch current probe
Vspgnd 0 pgnd 0

* bias line as the bias mirror makes it: 10 uA from VDDC into a diode-connected
* device, filtered by the mirror's 18 x 18 um MIM capacitor
Bbias vddc vbn I = 10u*(1 - exp(-max(v(vddc, vbn), 0)/0.05))
XMbias vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XCbias vbn 0 cap_cmim w=18u l=18u m=1

* bias-good released after 60 ns through 1 kohm, once the bias line is up
Vgood good_src 0 pwl(0 0 60n 0 60.3n {vcontrol})
Vgoodb goodb_src 0 pwl(0 0 5n {vcontrol} 60n {vcontrol} 60.3n 0)
Rgood good_src bgood 1k
Rgoodb goodb_src bgoodb 1k

* on-time code through 1 kohm, other channel held off
* The code comes from the corner's parameters (3'b100), so that a sweep can
* set it with --at code=N.
* A braced expression with a minus sign inside a B source came out wrong
* (code 7 gave -1 on dly1), so the bits are parameters of their own.
.param bit2={floor(code/4)} bit1={floor(code/2) - 2*floor(code/4)} bit0={code - 2*floor(code/2)}
Bdly2 code2 0 V = bit2*v(vddc)
Bdly1 code1 0 V = bit1*v(vddc)
Bdly0 code0 0 V = bit0*v(vddc)
Rdly2 dly2 code2 1k
Rdly1 dly1 code1 1k
Rdly0 dly0 code0 1k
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
save v(drive) v(ac) v(vddc) v(xdut.ng) i(vspgnd)
tran 0.02n $&tstop 0 0.1n

let half = vcontrol/2
let low = 0.1*vcontrol
let top = 0.9*vcontrol
let failed = 0

* last dip, from its source's zero crossing
* The reference is the open-circuit waveform, which the switch cannot move: an
* early switch pulls the terminal itself to ground and hides its lead.
let start = tstop - period/2
let t_zero = -1
let t_on = -1
let t_off = -1
meas tran t_zero when v(drive)=0 fall=1 from=$&start
meas tran t_on when v(xdut.ng)=$&half rise=1 from=$&start
meas tran t_off when v(xdut.ng)=$&half fall=1 from=$&start
if t_zero < 0 or t_on < 0 or t_off < t_on
  echo "no gate pulse found in the last cycle"
  let failed = failed + 1
else
  let ontime = (t_off - t_on)*1e9
  let close = (t_on - t_zero)*1e9
  echo "ontime_ns = $&ontime"
  echo "close_ns = $&close"
  meas tran ac_low min v(ac) from=$&t_on to=$&t_off
  echo "ac_low_v = $&ac_low"
end

* switch gate rise, 10 to 90% of VDDC
let t_low = -1
let t_top = -1
meas tran t_low when v(xdut.ng)=$&low rise=1 from=$&start
meas tran t_top when v(xdut.ng)=$&top rise=1 from=$&start
if t_low < 0 or t_top < t_low
  echo "no gate rise found in the last cycle"
  let failed = failed + 1
else
  let rise_time = (t_top - t_low)*1e9
  echo "gate_rise_ns = $&rise_time"
end

* charge through the switch in the last cycle, forward positive
let q_switch = 0
meas tran q_switch integ i(vspgnd) from=$&start to=$&tstop
let charge = q_switch*1e12
echo "charge_pc = $&charge"

* gate pulses over the run, one for each of the three dips
let high = v(xdut.ng) gt half
let last = length(high) - 1
let before = last - 1
let steps = high[1,$&last] - high[0,$&before]
let rises = steps gt 0
let pulses = mean(rises)*length(rises)
echo "pulses = $&pulses"
echo "failed_measures = $&failed"

let v_drive = v(drive)
let v_ac = v(ac)
let v_gate = v(xdut.ng)
let v_vddc = v(vddc)
let i_switch = i(vspgnd)
wrdata channel.dat v_drive v_ac v_gate v_vddc i_switch
.endc
.end
