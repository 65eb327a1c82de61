* bandgap reference: output noise at VDDC 3.0 V and the poly resistors' share

* The operating point is pointed at the running state: the self-biased core
* also balances with no current, and .noise would linearise that state.
Vvddc vddc 0 dc 3.0 ac 1
xbandgap vddc 0 vref refgood bandgap
.nodeset v(vref)=1.19 v(xbandgap.pg)=2.0 v(xbandgap.kick)=0 v(xbandgap.vc)=1.19 v(xbandgap.pgc)=2.07 v(xbandgap.kc)=0

.control
set num_threads=1
op
let vref_op = v(vref)
echo "vref_op_v = $&vref_op"
if vref_op < 1.1
  echo "the operating point is not the running state; no noise figures"
  quit 1
end

noise v(vref) Vvddc dec 20 10 10meg 1
setplot noise2
let total = onoise_total
let noise_uv = total*1e6
echo "noise_uv = $&noise_uv"

* each resistor's spectrum, integrated over the same band
setplot noise1
let power = integ(onoise_n.xbandgap.xr1.nr1^2)
let r1_uv = sqrt(power[length(power)-1])*1e6
let resistors = power[length(power)-1]
let power = integ(onoise_n.xbandgap.xr2.nr1^2)
let r2_uv = sqrt(power[length(power)-1])*1e6
let resistors = resistors + power[length(power)-1]
let power = integ(onoise_n.xbandgap.xrt.nr1^2 + onoise_n.xbandgap.xrla.nr1^2 + onoise_n.xbandgap.xrlb.nr1^2)
let tail_uv = sqrt(power[length(power)-1])*1e6
let resistors = resistors + power[length(power)-1]
let resistor_uv = sqrt(resistors)*1e6
let share = 100*resistors/noise2.total^2
echo "noise_r1_uv = $&r1_uv"
echo "noise_r2_uv = $&r2_uv"
echo "noise_tail_resistors_uv = $&tail_uv"
echo "noise_resistors_uv = $&resistor_uv"
echo "noise_resistor_share_pct = $&share"

* spot densities; the sweep has 20 points a decade from 10 Hz
let density = onoise_spectrum*1e9
let density_1k = density[40]
let density_100k = density[80]
echo "noise_density_1k_nv = $&density_1k"
echo "noise_density_100k_nv = $&density_100k"
.endc
.end
