* nmos_switch and pmos_pair on-resistance at 10 mA
.param vddc=3.0 current=10m
.csparam vcontrol={vddc}
.csparam current={current}

* switch: gate at VDDC, 10 mA from ac to pgnd
Vgate ng 0 {vddc}
Iswitch 0 ac {current}
xswitch ac ng 0 0 nmos_switch

* pair: ac_n at 0 V turns MP1 on, 10 mA from VOUT out through ac_p
Vout vout 0 {vddc}
Vother ac_n 0 0
Ipair ac_p 0 {current}
xpair ac_p ac_n vout pmos_pair

.control
set num_threads=1
op
let switch_ron = v(ac)/current
let pair_ron = (vcontrol - v(ac_p))/current
echo "switch_ron_ohm = $&switch_ron"
echo "pair_ron_ohm = $&pair_ron"
.endc
.end
