* coil terminal capacitance at half the output voltage: channel, pair and wiring,
* and the part of it that the switch returns through its PGND pin
.param vddc=3.0 rate=0.01e9 step=0.1
.param high={vddc/2 + step} low={vddc/2 - step}
.param ramp={2*step/rate} tstop={30n + 2*ramp}
.csparam rate={rate}
.csparam ramp={ramp}
.csparam tstop={tstop}

* The other terminal sits at VOUT, as it does while this one swings, so MP2's
* gate is on this terminal with its channel formed. Everything starts from 0 V
* because the operating point with the supply up does not converge at
* slow_cold.
Vout vout 0 pwl(0 0 5n {vddc})
Vother ac_n 0 pwl(0 0 5n {vddc})

* triangle around VOUT/2 after 20 ns; the DC currents cancel between its sides
Vac ac 0 pwl(0 0 5n {high} 20n {high} {20n + ramp} {low} {25n + ramp} {low} {25n + 2*ramp} {high})

* channel held reset, switch off
xpair ac ac_n vout pmos_pair
Vspgnd 0 pgnd 0
xchannel ac vout 0 pgnd 0 0 vout vout 0 0 gate_on 0 vout channel
xwac ac 0 cparasitic C=50f

.control
set num_threads=1
option method=gear reltol=1e-4
tran 0.05n $&tstop 0 0.2n
let fall_start = 20e-9 + ramp/4
let fall_end = 20e-9 + 3*ramp/4
let rise_start = 25e-9 + ramp + ramp/4
let rise_end = 25e-9 + ramp + 3*ramp/4
meas tran falling avg i(vac) from=$&fall_start to=$&fall_end
meas tran rising avg i(vac) from=$&rise_start to=$&rise_end
let capacitance = (falling - rising)/(2*rate)*1e12
echo "terminal_pf = $&capacitance"

* Vspgnd carries current into PGND while the terminal rises, as the bench's
* reverse charge counts it.
meas tran pgnd_falling avg i(vspgnd) from=$&fall_start to=$&fall_end
meas tran pgnd_rising avg i(vspgnd) from=$&rise_start to=$&rise_end
let switch_capacitance = (pgnd_falling - pgnd_rising)/(2*rate)*1e12
echo "switch_cds_pf = $&switch_capacitance"
.endc
.end
