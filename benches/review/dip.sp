* cumulus-rectifier after a dip of the output to 1.45 V, 2.2 V peak
.include ../../spice/cumulus_rectifier.sp

.param freq=13.56e6
.param emf={0.10504*vdd}

* coupled source and receive coil, Q of 12 at 13.56 MHz
Vemf coil_a tank_n sin(0 {emf} {freq})
Lcoil coil_a coil_b 250n
Rcoil coil_b tank_p 1.78
Ctank tank_p tank_n 551p

* pin current probes
Vsacp tank_p acp 0
Vsacn tank_n acn 0
Vspgp 0 pgp 0
Vspgn 0 pgn 0
Vsvddc vout vddc 0
Vsload vout load 0
Vsbias ibias_src ibias 0

xdut acp acn vout vddc 0 pgp pgn ibias dly2 dly1 dly0 cumulus_rectifier

* load: R_L with 4.7 nF and its 50 mohm ESR
Rload load 0 {rload}
Cload load esr 4.7n
Resr esr 0 0.05

* bias source from VOUT: 10 uA with 0.2 V or more across it and none below
Bbias vout ibias_src I = 10u*0.5*(1 + tanh((v(vout, ibias_src) - 0.2)/0.005))

* code 3'b100 through 1 kohm
Rdly2 dly2 vddc 1k
Rdly1 dly1 0 1k
Rdly0 dly0 0 1k

* output at 1.45 V
.ic v(vout)=1.45 v(load)=1.45 v(esr)=0 v(vddc)=1.45

* both switch gates above the lowest NMOS threshold
Bboth both 0 V = u(min(v(xdut.xchp.ng), v(xdut.xchn.ng)) - 0.4)

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
save v(acp) v(acn) v(vout) v(vddc) v(xdut.xchp.ng) v(xdut.xchn.ng) v(both)
tran 0.25n 0.6u 0 0.2n uic
meas tran vout_first avg v(vout) from=0 to=73.7n
meas tran vout_last avg v(vout) from=0.526u to=0.6u
* Overlap is counted from 20 ns: the run starts with VDDC at 1.45 V and every
* inner node at 0 V, and both drivers pass a gate pulse before the latches and
* bias-good settle, which no real dip of the output does.
meas tran both_on integ v(both) from=20n to=0.6u
let both_on_ns = both_on*1e9
let rise_mv = (vout_last - vout_first)*1e3
echo "both_on_ns = $&both_on_ns"
echo "vout_rise_mv = $&rise_mv"
let v_acp = v(acp)
let v_acn = v(acn)
let v_vout = v(vout)
let v_vddc = v(vddc)
let v_ngp = v(xdut.xchp.ng)
let v_ngn = v(xdut.xchn.ng)
wrdata dip.dat v_acp v_acn v_vout v_vddc v_ngp v_ngn
.endc
.end
