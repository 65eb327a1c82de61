* cumulus-rectifier steady state: PCE, VCR, reverse charge, timing
.include ../spice/cumulus_rectifier.sp

.param freq=13.56e6
.param emf=0.4 vtp=0 vtn=0 itank=0 vpre=2.9 cload=4.7n
.csparam vdd={vdd}
.csparam rload={rload}
.csparam freq={freq}

* coupled source and receive coil, Q of 12 at 13.56 MHz
Vemf coil_a tank_n sin(0 {emf} {freq})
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
Cload load esr {cload} ic={vpre}

* pass start: tank state from the last pass, output precharged
.ic v(tank_p)={vtp} v(tank_n)={vtn} v(acp)={vtp} v(acn)={vtn} v(vout)={vpre} v(load)={vpre} v(vddc)={vpre}
Resr esr 0 0.05

* bias source from VOUT, out of compliance below 0.2 V
Bbias vout ibias_src I = 10u*(1 - exp(-max(v(vout, ibias_src), 0)/0.05))

* code 3'b100 through 1 kohm
Rdly2 dly2 vddc 1k
Rdly1 dly1 0 1k
Rdly0 dly0 0 1k

* differential amplitude for the EMF search
Bdiff vdiff 0 V = abs(v(tank_p) - v(tank_n))

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames

let period = 1/freq
let omega = 2*pi*freq

* first EMF from the loaded tank, rectifier as R_L / (2 VCR^2)
let vcr = 0.9
if vdd < 2.5
  let vcr = 0.85
end
let rpar = rload/(2*vcr*vcr)
let cpar = 554e-12
let re = 1.78 + rpar - omega*omega*250e-9*rpar*cpar
let im = omega*250e-9 + omega*1.78*rpar*cpar
let e_now = vdd*sqrt(re*re + im*im)/rpar
let v_pre = vcr*vdd
let v_tp = 0
let v_tn = 0
let i_tank = 0

* Secant passes on the EMF, each continuing from the last tank state, with a
* plain proportional step where the passes are too short to give a sane slope.
* They run with a quarter of the load capacitor, because with 4.7 nF the output
* settles in 20 to 40 cycles. The ripple is then four times larger, so the
* output's mean under 4.7 nF is taken as its peak less a quarter of the
* distance from peak to mean.
alterparam cload = 1.175n
let cycles = vector(3)
let cycles[0] = 16
let cycles[1] = 12
let cycles[2] = 12
let e_old = 0
let a_old = 0
let pass = 0
while pass < 3
  alterparam emf = $&e_now
  alterparam vpre = $&v_pre
  alterparam vtp = $&v_tp
  alterparam vtn = $&v_tn
  alterparam itank = $&i_tank
  reset
  let t_stop = cycles[pass]*period
  let t_3 = t_stop - period
  save v(vdiff) v(vout) v(tank_p) v(tank_n) i(vemf)
  tran 0.25n $&t_stop 0 0.25n uic
  meas tran amp3 max v(vdiff) from=$&t_3 to=$&t_stop
  meas tran vo3 avg v(vout) from=$&t_3 to=$&t_stop
  meas tran vtop max v(vout) from=$&t_3 to=$&t_stop
  let amp = amp3
  let vo = vtop - (vtop - vo3)/4
  let last = length(time) - 1
  let v_tp = v(tank_p)[last]
  let v_tn = v(tank_n)[last]
  let i_tank = -i(vemf)[last]
  let v_pre = vo*vdd/amp
  let e_new = e_now*vdd/amp
  if pass > 0
    let slope = (amp - a_old)/(e_now - e_old)
    let gain = amp/e_now
    if slope > 0.5*gain
      if slope < 2*gain
        let e_new = e_now + (vdd - amp)/slope
      end
    end
  end
  echo "pass $&pass: emf $&e_now V, amplitude $&amp V, vout $&vo V"
  let e_old = e_now
  let a_old = amp
  let e_now = e_new
  let pass = pass + 1
  destroy all
end

* measured pass with the full load capacitor: the last ten of 16 cycles
alterparam cload = 4.7n
alterparam emf = $&e_now
alterparam vpre = $&v_pre
alterparam vtp = $&v_tp
alterparam vtn = $&v_tn
alterparam itank = $&i_tank
reset
let t_stop = 16*period
let t_start = 5.5*period
save v(acp) v(acn) i(vsacp) i(vsacn) i(vspgp) i(vspgn) v(vout) i(vsload) v(vddc) i(vsvddc) i(vsbias) v(xdut.xchp.ng) v(xdut.xchn.ng)
tran 0.1n $&t_stop $&t_start 0.1n uic
echo "measured pass: emf $&e_now V"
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
