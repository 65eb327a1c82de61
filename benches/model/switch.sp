* nmos_switch threshold and its conduction below ground with the gate off
.param reference=160u
.csparam reference={reference}

* threshold: gate swept at 0.1 V drain
Vdrain drain 0 0.1
Vgate ng 0 0
xthreshold drain ng 0 0 nmos_switch

* conduction from ground into ac, gate held at pgnd as the driver holds it
* Below ground the device's channel conducts along with its drain junction,
* and both are taken together, as the terminal sees them.
Iconduct ac 0 1m
xconduct ac 0 0 0 nmos_switch

.control
set num_threads=1
dc vgate 0 1.5 2m
let drain_current = -i(vdrain)
let vth = -1
meas dc vth find v(ng) when drain_current=$&reference rise=1
if vth < 0
  echo "error: the switch never reaches the reference current"
else
  echo "switch_vth_v = $&vth"
end

* drops at 0.1, 1 and 10 mA
alter iconduct dc = 1e-4
op
let drop = -v(ac)
echo "drop_100u_v = $&drop"
alter iconduct dc = 1e-3
op
let drop = -v(ac)
echo "drop_1m_v = $&drop"
alter iconduct dc = 1e-2
op
let drop = -v(ac)
echo "drop_10m_v = $&drop"
.endc
.end
