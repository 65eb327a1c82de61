* delay_cell on-time over the DLY code, fed from its own bias mirror
.param b2=1 b1=0 b0=0
.csparam vdd={vdd}

* VDDC starts 0.3 V above the row's value and comes down to it by 1.5 ns
Vvddc vddc 0 pwl(0 {vdd+0.3} 0.5n {vdd+0.3} 1.5n {vdd})
Vscell vddc vddc_cell 0

* bias line from its own mirror, fed from VDDC through a soft source (86% of
* its current at 0.1 V across it, 98% at 0.2 V)
Bbias vddc ibias I = 10u*(1 - exp(-max(v(vddc, ibias), 0)/0.05))
xbias ibias vbn mirror_good mirror_goodb vddc 0 bias_mirror

* Bias-good comes from the bench through 1 kohm. The mirror holds it low below
* 1.21 V at fast_hot and 1.35 V at slow_cold, so at the row's 1.2 V the delay
* cell is checked below the lowest VDDC at which the control runs.
Vgood good_src 0 pwl(0 {vdd+0.3} 0.5n {vdd+0.3} 1.5n {vdd})
Vgoodb goodb_src 0 0
Rgood good_src bgood 1k
Rgoodb goodb_src bgoodb 1k

* arm and pulse latches as in the channel, set through 1 kohm with 0.3 ns edges
* Set is held 6 ns because the pulse latch sets slowly at 1.2 V and slow_cold.
* The arm latch then keeps a set still high after the reset from starting a
* second pulse.
Vrearm rearm_src 0 pwl(0 0 2n 0 2.3n {vdd} 8n {vdd} 8.3n 0 75.7n 0 76n {vdd} 81.7n {vdd} 82n 0)
Rrearm rearm_src rearm 1k
Vset set_src 0 pwl(0 0 10n 0 10.3n {vdd} 16n {vdd} 16.3n 0 83.7n 0 84n {vdd} 89.7n {vdd} 90n 0)
Rset set_src set 1k
xarm rearm bgood out outb bgoodb arm armb vddc 0 sr_latch
xpulse set arm out outb bgoodb in inb vddc 0 sr_latch

* both latches start reset, a hint to the operating point, which otherwise has
* two states to choose from
.nodeset v(arm)=0 v(armb)={vdd+0.3} v(in)=0 v(inb)={vdd+0.3}

* out and outb reset both latches, each with 10 fF of wire
xdly in out outb vddc_cell 0 vbn dly2 dly1 dly0 vddc_cell delay_cell
xwout out 0 cparasitic C=10f
xwoutb outb 0 cparasitic C=10f

* code pins through 1 kohm
Vdly2 dly2_src 0 {b2*vdd}
Vdly1 dly1_src 0 {b1*vdd}
Vdly0 dly0_src 0 {b0*vdd}
Rdly2 dly2_src dly2 1k
Rdly1 dly1_src dly1 1k
Rdly0 dly0_src dly0 1k

.control
set num_threads=1
option method=gear reltol=1e-4

let half = vdd/2
let top = vdd - 0.05
set names = ( ontime_code0_ns ontime_code1_ns ontime_code2_ns ontime_code3_ns ontime_code4_ns ontime_code5_ns ontime_code6_ns ontime_code7_ns )
let failed = 0
let code = 0
while code < 8
  let bit2 = floor(code/4)
  let bit1 = floor(code/2) - 2*bit2
  let bit0 = code - 2*floor(code/2)
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  save v(in) v(out) v(xdly.ramp) i(vscell)
  tran 0.02n 115n 0 0.05n

  * on-time of the second pulse
  * A measure that finds no event keeps its -1, which is counted as a failure.
  * out is taken from the set onwards: at code 1 and typical it pulses once at
  * about 5 ns, before the first set.
  let t_in = -1
  let t_out = -1
  meas tran t_in when v(in)=$&half rise=2
  if t_in > 0
    meas tran t_out when v(out)=$&half rise=1 td=$&t_in
  end
  if t_in < 0 or t_out < 0
    echo "no on-time found at code $&code"
    let failed = failed + 1
  else
    let width = (t_out - t_in)*1e9
    let index = code + 1
    echo "$names[$&index] = $&width"
    if code = 4
      echo "ontime_ns = $&width"
    end
  end

  * reset edges of the second pulse, power over the first pulse's period
  if code = 4
    let t_inf = -1
    let t_outf = -1
    let t_pre = -1
    meas tran t_inf when v(in)=$&half fall=2
    meas tran t_outf when v(out)=$&half fall=2
    meas tran t_pre when v(xdly.ramp)=$&top rise=2
    meas tran q_cell integ i(vscell) from=9n to=82.7n
    if t_inf < 0 or t_outf < 0 or t_pre < 0
      echo "no reset edge found"
      let failed = failed + 1
    else
      let fall = (t_outf - t_inf)*1e9
      let precharge = (t_pre - t_inf)*1e9
      let power = q_cell*vdd/73.7e-9*1e6
      echo "out_fall_ns = $&fall"
      echo "precharge_ns = $&precharge"
      echo "power_uw = $&power"
    end
  end
  let code = code + 1
  destroy all
end
echo "failed_measures = $&failed"
.endc
.end
