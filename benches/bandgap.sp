* bandgap reference: spread at VDDC 3.0 V, start-up on a 2 us ramp, 0.3 V supply step

* The deck drives VDDC itself and ignores the corner's vdd: one run ramps 0 to
* 1.7 V in 2 us and steps to 2.0 V at 2.5 us, a second holds 3.0 V.
Vvddc vddc 0 pwl(0 0 2u 1.7 2.5u 1.7 2.51u 2.0 4u 2.0)
Vsense vddc vddc_cell 0
xbandgap vddc_cell 0 vref refgood bandgap

.control
set num_threads=1
option method=gear reltol=1e-4
let vref_typ = 1.18767
let failed = 0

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
  let failed = failed + 1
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
alter @Vvddc[pwl] = [ 0 0 1u 3.0 3u 3.0 ]
save v(vref) v(refgood) i(vsense)
tran 2n 3u 0 5n
let vref_v = -1
let rg_high = -1
let i_idle = -1
meas tran vref_v avg v(vref) from=2.8u to=3u
meas tran rg_high avg v(refgood) from=2.8u to=3u
meas tran i_idle avg i(vsense) from=2.5u to=3u
if vref_v <= 0 or i_idle <= 0
  echo "no vref or supply current at 3.0 V"
  let failed = failed + 1
else
  let vref_error = 100*(vref_v - vref_typ)/vref_typ
  let idle = i_idle*1e6
  echo "vref_v = $&vref_v"
  echo "vref_error_pct = $&vref_error"
  echo "idle_ua = $&idle"
  echo "refgood_v = $&rg_high"
end
echo "failed_measures = $&failed"
.endc
.end
