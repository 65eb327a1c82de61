* cumulus-rectifier steady state: PCE, VCR, reverse charge, timing
.include ../spice/cumulus_rectifier.sp

.param freq=13.56e6
.param emf=0.4 theta=0 itank=0 vpre=2.9
.csparam vdd={vdd}
.csparam rload={rload}
.csparam freq={freq}

* coupled source and receive coil, Q of 12 at 13.56 MHz
Vctl ctl 0 {emf}
Bemf coil_a tank_n V = v(ctl)*sin(2*pi*{freq}*time + {theta})
Lcoil coil_a coil_b 250n ic={itank}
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
Cload load esr 4.7n ic={vpre}
Resr esr 0 0.05

* start near the steady state: tank at its zero crossing, where both terminals
* sit at VOUT, and the output precharged
.ic v(tank_p)={vpre} v(tank_n)={vpre} v(acp)={vpre} v(acn)={vpre} v(vout)={vpre} v(load)={vpre} v(vddc)={vpre}

* bias line at its typical value, so that both channels fire from the first cycle
* At slow_cold a bias line charging from 0 V from 10 uA missed channel N's
* first pulse, and the first EMF correction then swung the output. The charge
* sits on the MIM capacitor's inner node, behind the kit's 55 mohm, so that
* node is set too, and the IBIAS pin beside it.
.ic v(xdut.vbn)=1.05 v(xdut.xbias.xc3.1)=1.05 v(ibias)=1.05

* charge steps into the load while the operating point is found
Iset 0 load 0

* bias source from VOUT: 10 uA with 0.2 V or more across it and none below
Bbias vout ibias_src I = 10u*0.5*(1 + tanh((v(vout, ibias_src) - 0.2)/0.005))

* code 3'b100 through 1 kohm
Rdly2 dly2 vddc 1k
Rdly1 dly1 0 1k
Rdly0 dly0 0 1k

* differential voltage for the EMF search; the amplitude is its larger peak
Bdiff vdiff 0 V = v(tank_p) - v(tank_n)

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames

let period = 1/freq
let omega = 2*pi*freq
let cload = 4.7e-9
let zs = 1.78 + j(omega*250e-9)

* loaded tank with the rectifier as R_L PCE / (2 VCR^2): the EMF, and the
* phase that puts the tank voltage's zero crossing at t = 0
let vcr = 0.89
if vdd < 2.75
  let vcr = 0.915
end
let rin = rload*0.86/(2*vcr*vcr)
let zp = rin/(1 + j(omega*554e-12*rin))
let e_now = vdd/mag(zp/(zs + zp))
let theta = -ph(zp/(zs + zp))
let current = mag(1/(zs + zp))*e_now*sin(ph(1/(zs + zp)) + theta)
let v_pre = vcr*vdd
alterparam emf = $&e_now
alterparam theta = $&theta
alterparam itank = $&current
alterparam vpre = $&v_pre
reset

* Three corrections, four cycles apart, from the last cycle's VCR and
* efficiency: the output is stepped by a one-cycle charge to VCR times the
* row's amplitude, and the EMF set for the input power that output needs,
* through the tank. From the second correction on, the tank's gain is
* scaled by what the last EMF really gave, and the step also takes out the
* last cycle's slope. The first step leaves the slope alone: three cycles
* from the start it is the start's own transient, not a drift.
let t_stop = 23*period
save v(vdiff) v(acp) v(acn) i(vsacp) i(vsacn) i(vspgp) i(vspgn) v(vout) i(vsload) v(vddc) i(vsvddc) i(vsbias) v(xdut.xchp.ng) v(xdut.xchn.ng)
let t_next = 3*period
stop when time > $&t_next
* A 0.25 ns maximum step moved PCE by under 0.1 point, VCR by up to 0.0013
* and reverse charge by up to 0.26 point against 0.2 ns (design notes).
tran 0.25n $&t_stop 0 0.25n uic
let step = 0
let scale = 1
while step < 3
  let t_now = (3 + 4*step)*period
  let t_1 = t_now - period
  let t_2 = t_now - 2*period
  meas tran amp_top max v(vdiff) from=$&t_1 to=$&t_now
  meas tran amp_bottom min v(vdiff) from=$&t_1 to=$&t_now
  let power = v(acp)*i(vsacp) + v(acn)*i(vsacn)
  let delivered = v(vout)*i(vsload)
  meas tran p_in avg power from=$&t_1 to=$&t_now
  meas tran p_out avg delivered from=$&t_1 to=$&t_now
  meas tran vo_before avg v(vout) from=$&t_2 to=$&t_1
  meas tran vo_last avg v(vout) from=$&t_1 to=$&t_now
  let amp = amp_top
  if -amp_bottom > amp_top
    let amp = -amp_bottom
  end
  let rin = amp*amp/(2*p_in)
  let zp = rin/(1 + j(omega*554e-12*rin))
  if step > 0
    let scale = amp/(e_now*mag(zp/(zs + zp)))
  end
  let target = vdd*vo_last/amp
  let rin = rload*(p_out/p_in)*amp*amp/(2*vo_last*vo_last)
  let zp = rin/(1 + j(omega*554e-12*rin))
  let e_now = vdd/(scale*mag(zp/(zs + zp)))
  let charge = cload*(target - vo_last)/period
  if step > 0
    let charge = cload*(target - 2*vo_last + vo_before)/period
  end
  echo "step $&step: amplitude $&amp V, vout $&vo_last V, target $&target V, emf to $&e_now V"
  delete all
  alter vctl dc = $&e_now
  alter iset dc = $&charge
  let t_next = t_now + period
  stop when time > $&t_next
  resume
  delete all
  alter iset dc = 0
  let t_next = t_now + 4*period
  if step < 2
    stop when time > $&t_next
  end
  resume
  let step = step + 1
end

let v_acp = v(acp)
let v_acn = v(acn)
let i_acp = i(vsacp)
let i_acn = i(vsacn)
let i_pgp = i(vspgp)
let i_pgn = i(vspgn)
let v_vout = v(vout)
let i_load = i(vsload)
let v_vddc = v(vddc)
let i_vddc = i(vsvddc)
let i_bias = i(vsbias)
let v_ngp = v(xdut.xchp.ng)
let v_ngn = v(xdut.xchn.ng)
wrdata steady.dat v_acp v_acn i_acp i_acn i_pgp i_pgn v_vout i_load v_vddc i_vddc i_bias v_ngp v_ngn
echo "emf_v = $&e_now"
.endc
.end
