* cumulus-rectifier start-up from 0.9 V with both pulse latches set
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

* output at 0.9 V, both pulse latches set
.ic v(vout)=0.9 v(load)=0.9 v(esr)=0 v(vddc)=0.9
+ v(xdut.xchp.pulse)=0.9 v(xdut.xchp.pulseb)=0 v(xdut.xchn.pulse)=0.9 v(xdut.xchn.pulseb)=0

.control
set num_threads=1
* the start-up bench's tolerance and step (benches/startup.sp)
option method=gear reltol=1e-3 chgtol=1e-14 trtol=12
set wr_singlescale
set wr_vecnames
save v(acp) v(acn) v(vout) v(vddc) v(xdut.xchp.ng) v(xdut.xchn.ng)
tran 0.25n 12u 0 0.25n uic
meas tran gate_peak_p max v(xdut.xchp.ng) from=0 to=0.2u
meas tran gate_peak_n max v(xdut.xchn.ng) from=0 to=0.2u
let v_acp = v(acp)
let v_acn = v(acn)
let v_vout = v(vout)
let v_vddc = v(vddc)
let v_ngp = v(xdut.xchp.ng)
let v_ngn = v(xdut.xchn.ng)
wrdata startup.dat v_acp v_acn v_vout v_vddc v_ngp v_ngn
.endc
.end
