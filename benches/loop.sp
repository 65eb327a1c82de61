vout_limiter loop gain with the delay cell's on-time gain and the averaged rectifier as its plant
.csparam vdd={vdd}

* plant: rectifier gain K (V/ns) and output resistance at both ends
* The deep point's K and on-time come from whole-circuit steady runs at 10 kohm
* with vlim held 1.0 and 1.2 V below VDDC (3.122 and 2.560 V), through the delay
* cell's typical on-time at those drops (2.077 and 0.318 ns): 0.3195 V/ns, and
* 2.955 V needs 1.554 ns.
.param k_onset=0.1 r_onset=80
.param k_deep=0.3195 r_deep=85
.param ton_onset=4.7 ton_deep=20
.param depth_onset=0.1 depth_deep=1.0
.param c_load=4.7n esr=0.05 t_update=36.9n
.param v_set=2.955
.param deep=0
.param k={deep ? k_deep : k_onset} r_out={deep ? r_deep : r_onset}
.param depth={deep ? depth_deep : depth_onset} ton_gain={deep ? ton_deep : ton_onset}

* The open-loop output sits K ton_gain depth above the set point, so the loop
* settles with vlim that far below vddc, inside the limiting range. The output
* is bounded to 0.2 V either side of the set point: with the deep point's gain of
* about 10 V/V the operating point otherwise lands at VOUT near 0 or 9 V.
.param span=0.2
Bplant 0 vout I = (v_set + span*tanh(k*ton_gain*(depth - v(vout) + v(vlim_late))/span))/r_out
Rout vout 0 {r_out}
Cload vout esr_node {c_load}
Resr esr_node 0 {esr}

* half-cycle update as a first-order lag
Ebuffer lag_in 0 vlim 0 1
Rlag lag_in vlim_late 1k
Clag vlim_late 0 {t_update/1k}

* Loop broken at the limiter's sense input by a series source: the divider
* draws microamps from a source of 80 ohm, so the ratio is the loop gain itself.
* VDDC stays on VOUT, so the delay cells' drop follows both vlim and VOUT as in
* the rectifier. A break at vlim would read that inner path, where vlim tracks
* VDDC through CD, as a loop gain near 0 dB up to the megahertz range.
Vinject sense vout dc 0 ac 1 pulse(0 1m 0.5u 1n 1n 50n 10)

* delay cells' average precharge current
Iprecharge vlim 0 8u

Vref vref 0 1.1877
Vrefgood refgood 0 3.0
Vreg_en reg_en 0 3.0
xdut sense ac_p ac_n vref refgood reg_en vout 0 vlim clamp vout_limiter
Rac_p ac_p 0 1G
Rac_n ac_n 0 1G
Rclamp clamp 0 1G

* the loop's own operating point, a hint to the solver
.nodeset v(vout)=2.955 v(vlim)={2.955-depth} v(sense)=2.955 v(vlim_late)={2.955-depth}
+ v(xdut.int)={1.65-depth} v(xdut.zi)={1.65-depth} v(xdut.x)=1.2 v(xdut.g2)=2.35
+ v(xdut.en)=2.955 v(xdut.enb)=0 v(xdut.ob)=2.955 v(xdut.oc)=0 v(xdut.ovb)=2.955 v(xdut.ovf)=0
+ v(xdut.ovfb)=2.955 v(xdut.ovd)=0 v(xdut.ovdb)=2.955 v(xdut.kickb)=2.955 v(xdut.kick)=0
+ v(xdut.vs)=1.2 v(xdut.sp)=1.2 v(xdut.ov)=1.182 v(xdut.ft)=1.44 v(xdut.vlt)={0.685*(2.955-depth)}
+ v(xdut.ptail)=2.0 v(xdut.nb)=2.1 v(xdut.nn)=0.7

* delay cell at code 3'b100 with vlim drop below VDDC, as on benches/delay_vlim.sp
.param drop=0.1
Vcell_vddc cell_vddc 0 pwl(0 {vdd+0.3} 0.5n {vdd+0.3} 1.5n {vdd})
Vcell_vlim cell_vlim 0 pwl(0 {vdd+0.3-drop} 0.5n {vdd+0.3-drop} 1.5n {vdd-drop})
Bcell_bias cell_vddc cell_ibias I = 10u*(1 - exp(-max(v(cell_vddc, cell_ibias), 0)/0.05))
xcell_bias cell_ibias cell_vbn cell_bgood cell_bgoodb cell_vddc 0 bias_mirror
Vcell_rearm cell_rearm_src 0 pwl(0 0 2n 0 2.3n {vdd} 8n {vdd} 8.3n 0 75.7n 0 76n {vdd} 81.7n {vdd} 82n 0)
Rcell_rearm cell_rearm_src cell_rearm 1k
Vcell_set cell_set_src 0 pwl(0 0 10n 0 10.3n {vdd} 16n {vdd} 16.3n 0 83.7n 0 84n {vdd} 89.7n {vdd} 90n 0)
Rcell_set cell_set_src cell_set 1k
xcell_arm cell_rearm cell_bgood cell_out cell_outb cell_bgoodb cell_arm cell_armb cell_vddc 0 sr_latch
xcell_pulse cell_set cell_arm cell_out cell_outb cell_bgoodb cell_in cell_inb cell_vddc 0 sr_latch
.nodeset v(cell_arm)=0 v(cell_armb)={vdd+0.3} v(cell_in)=0 v(cell_inb)={vdd+0.3}
.nodeset v(cell_out)=0 v(cell_outb)={vdd+0.3} v(xcell.ramp)={vdd+0.3-drop} v(xcell.x)=0
xcell cell_in cell_out cell_outb cell_vddc 0 cell_vbn cell_dly2 cell_dly1 cell_dly0 cell_vlim delay_cell
xcell_wout cell_out 0 cparasitic C=10f
xcell_woutb cell_outb 0 cparasitic C=10f
Vcell_dly2 cell_dly2_src 0 {vdd}
Rcell_dly2 cell_dly2_src cell_dly2 1k
Rcell_dly1 cell_dly1 0 1k
Rcell_dly0 cell_dly0 0 1k

.control
set num_threads=1
option method=gear reltol=1e-4
let failed = 0
let half = vdd/2

* on-time gain of the delay cell
* Runs 0 and 1 straddle the onset at 0.05 and 0.15 V of drop. Runs 2 to 8
* bisect for the drop that gives the deep point's on-time; runs 9 and 10 sit
* 30 mV either side of it. At the deep point the on-time falls off a cliff
* (about 2 ns to 0.4 ns within 25 mV), so its gain is a secant over the 60 mV
* that the loop's ripple and the precharge steps (about 18 mV a pulse) sweep.
let ontime_deep = 1.554
let window = 0.03
let low = 0.85
let high = 1.25
let drop_deep = -1
let ontimes = vector(11) - 1
let run = 0
while run < 11
  if run = 0
    let value = 0.05
  end
  if run = 1
    let value = 0.15
  end
  if run >= 2 and run < 9
    let value = (low + high)/2
  end
  if run = 9
    let drop_deep = (low + high)/2
    let value = drop_deep - window
  end
  if run = 10
    let value = drop_deep + window
  end
  alterparam drop = $&value
  reset
  save v(cell_in) v(cell_out)
  tran 0.02n 115n 0 0.05n
  let t_in = -1
  let t_out = -1
  meas tran t_in when v(cell_in)=$&half rise=2
  if t_in > 0
    meas tran t_out when v(cell_out)=$&half rise=1 td=$&t_in
  end
  if t_out < 0
    echo "no on-time found with vlim $&value V below vddc"
    let failed = failed + 1
  else
    let ontimes[run] = (t_out - t_in)*1e9
    if run >= 2 and run < 9
      if ontimes[run] > ontime_deep
        let low = value
      else
        let high = value
      end
    end
  end
  destroy all
  let run = run + 1
end
let gain_onset = (ontimes[0] - ontimes[1])/0.1
let gain_deep = (ontimes[9] - ontimes[10])/(2*window)
let ontime_onset = ontimes[0]
echo "ontime_onset_ns = $&ontime_onset"
echo "delay_gain_onset_ns_per_v = $&gain_onset"
echo "drop_deep_v = $&drop_deep"
echo "delay_gain_deep_ns_per_v = $&gain_deep"
if gain_onset <= 0 or gain_deep <= 0
  echo "no delay gain found"
  let failed = failed + 1
end
alterparam ton_onset = $&gain_onset
alterparam ton_deep = $&gain_deep
alterparam depth_deep = $&drop_deep

* loop gain at the onset and at the deep point
* Without both delay gains, or off its limiting range, a point prints no margin,
* so that its row fails instead of reading a wrong plant.
let index = 0
if failed > 0
  let index = 2
end
while index < 2
  if index = 0
    alterparam deep = 0
    set end = onset
    let depth_target = 0.1
  else
    alterparam deep = 1
    set end = deep
    let depth_target = drop_deep
  end
  reset

  * the delay cell's fixture held still
  alter @Vcell_vddc[pwl] = [ 0 $&vdd 1 $&vdd ]
  alter @Vcell_vlim[pwl] = [ 0 $&vdd 1 $&vdd ]
  alter @Vcell_rearm[pwl] = [ 0 0 1 0 ]
  alter @Vcell_set[pwl] = [ 0 0 1 0 ]
  op
  let depth_op = v(vout) - v(vlim)
  echo "operating point $end: vout $&v(vout), vddc - vlim $&depth_op"
  * a shell variable, since the analyses below each open a plot of their own
  set placed = 1
  if abs(v(vout) - 2.955) > 0.02 or abs(depth_op - depth_target) > 0.1
    echo "operating point $end is outside the limiting range"
    let failed = failed + 1
    set placed = 0
  end
  ac dec 40 1k 100meg
  let gain = -v(vout)/v(sense)
  let gain_db = db(gain)
  let phase_deg = 180/pi*cph(gain)
  * The last crossing: a gain peak above the first one would hide there.
  let fc = -1
  meas ac fc when gain_db=0 fall=last
  if fc < 0 or $placed = 0
    echo "no crossover found at $end, or no operating point to read it at"
    let failed = failed + 1
  else
    meas ac phase_c find phase_deg at=fc
    let margin = 180 + phase_c - 360*ceil(phase_c/360)
    let fc_khz = fc/1e3
    echo "margin_{$end}_deg = $&margin"
    echo "crossover_{$end}_khz = $&fc_khz"
  end

  * A local loop inside the limiter that is unstable still gives a smooth AC
  * answer around its operating point, so the closed loop also runs 4 us from
  * it, kicked by 1 mV for 50 ns at the sense input.
  save v(vlim) v(vout)
  tran 0.1n 4u 0 1n
  let t_last = time[length(time) - 1]
  if t_last < 3.999u
    echo "the closed loop at $end stopped at $&t_last s"
    let failed = failed + 1
  end
  if t_last >= 3.999u and $placed = 1
    meas tran vlim_top max v(vlim) from=3u to=4u
    meas tran vlim_bottom min v(vlim) from=3u to=4u
    let swing = (vlim_top - vlim_bottom)*1e3
    echo "vlim_swing_{$end}_mv = $&swing"
  end
  let index = index + 1
end
echo "failed_measures = $&failed"
.endc
.end
