* cumulus-rectifier start-up from 0 V
.include ../spice/cumulus_rectifier.sp

.param freq=13.56e6
.param emf={0.10504*vdd}
.csparam emf={emf}

* EMF per volt of amplitude as the steady bench converges to it at typical,
* 2.2 V and 2 kohm (0.2311 V); the amplitude reached here is printed too.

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
* (cut), or falling linearly below 0.2 V as a transistor source leaving
* saturation (ibias_linear=1)
.param ibias_linear=0
Bbias vout ibias_src I = ibias_linear ? 10u*min(1, max(v(vout, ibias_src), 0)/0.2) : 10u*0.5*(1 + tanh((v(vout, ibias_src) - 0.2)/0.005))

* code 3'b100 through 1 kohm
Rdly2 dly2 vddc 1k
Rdly1 dly1 0 1k
Rdly0 dly0 0 1k

.control
set num_threads=1
* The start-up figures are read in microseconds and in millivolts of the final
* output, so this run takes reltol 1e-3 with ngspice's default chgtol and
* trtol 12, at a 0.35 ns maximum step, with the KLU solver. Against a 0.25 ns
* step the 0.35 ns step moved t90 by under 1 ns and the final output by under
* 1 mV at typical and slow_cold (design notes, "CPU time of six start-up runs").
option method=gear reltol=1e-3 chgtol=1e-14 trtol=12 klu
set wr_singlescale
set wr_vecnames

* 15 us from rest, about 200 cycles
save v(acp) v(acn) v(vout) v(vddc) v(xdut.xchp.ng) v(xdut.xchn.ng)
tran 0.35n 15u 0 0.35n uic
let v_acp = v(acp)
let v_acn = v(acn)
let v_vout = v(vout)
let v_vddc = v(vddc)
let v_ngp = v(xdut.xchp.ng)
let v_ngn = v(xdut.xchn.ng)
wrdata startup.dat v_acp v_acn v_vout v_vddc v_ngp v_ngn
echo "emf_v = $&emf"
.endc
.end
