* cg_comparator static trip level with its bias mirror, and the mirror's power
.param vddc=3.0
.csparam vcontrol={vddc}

* separate supplies, so that the mirror's power is read alone
Vcontrol vddc 0 dc {vddc} pwl(0 0 5n {vddc})
Vmirror mirror 0 dc {vddc} pwl(0 0 5n {vddc})

* soft bias source from VDDC, within 1% of 10 uA above 0.25 V across it
Bbias mirror ibias I = 10u*(1 - exp(-max(v(mirror, ibias), 0)/0.05))
xbias ibias vbn bgood bgoodb mirror 0 bias_mirror

* terminal through 100 ohm, held 0.1 V above VDDC in the transient
* The DC sweep sets the source's own value and leaves the transient alone.
Vac ac_src 0 dc 0.6 pwl(0 0.1 5n {vddc+0.1})
Rac ac_src ac 100

* armed
Ven en 0 dc {vddc} pwl(0 0 5n {vddc})

xcmp ac vddc 0 vbn en out cg_comparator

* pulse latch s input and its wire
xload out 0 cparasitic C=15f

.control
set num_threads=1
option method=gear reltol=1e-4

* mirror power once bias-good has settled
tran 0.1n 200n
let p_mirror = -vcontrol*i(vmirror)
meas tran bias_power avg p_mirror from=150n to=200n
meas tran good_level min v(bgood) from=150n to=200n
if good_level < vcontrol*0.9
  echo "error: bias-good is not asserted at VDDC $&vcontrol"
else
  let bias_uw = bias_power*1e6
  echo "bias_uw = $&bias_uw"
end

* static trip level: terminal swept down, out at VDDC/2
* The small-signal values at the trip point weigh each device's mismatch.
save v(ac) v(out)
+ @n.xcmp.xmn1.nsg13_hv_nmos[gm] @n.xcmp.xmn1.nsg13_hv_nmos[gds] @n.xcmp.xmn1.nsg13_hv_nmos[ids]
+ @n.xcmp.xmn2.nsg13_hv_nmos[gm] @n.xcmp.xmn2.nsg13_hv_nmos[gmb] @n.xcmp.xmn2.nsg13_hv_nmos[gds]
+ @n.xcmp.xmn2.nsg13_hv_nmos[ids]
+ @n.xcmp.xmp1.nsg13_hv_pmos[gm] @n.xcmp.xmp1.nsg13_hv_pmos[gds] @n.xcmp.xmp1.nsg13_hv_pmos[ids]
+ @n.xcmp.xmp2.nsg13_hv_pmos[gm] @n.xcmp.xmp2.nsg13_hv_pmos[ids]
+ @n.xcmp.xmpd.nsg13_hv_pmos[gm] @n.xcmp.xmpd.nsg13_hv_pmos[ids]
+ @n.xcmp.xmnb.nsg13_hv_nmos[gm] @n.xcmp.xmnb.nsg13_hv_nmos[ids]
dc vac 0.6 0 -0.5m
let half = vcontrol/2
let trip = -1
meas dc trip find v(ac) when v(out)=$&half rise=1
if trip < 0
  echo "error: out does not rise as the terminal falls"
else
  echo "trip_v = $&trip"
  set devices = ( xmn1 xmn2 xmp1 xmp2 xmpd xmnb )
  set kinds = ( nmos nmos pmos pmos pmos nmos )
  let index = 1
  while index < 7
    set device = $devices[$&index]
    set kind = $kinds[$&index]
    let gm = abs(@n.xcmp.{$device}.nsg13_hv_{$kind}[gm])
    let ids = abs(@n.xcmp.{$device}.nsg13_hv_{$kind}[ids])
    meas dc gm_trip find gm when v(out)=$&half rise=1
    meas dc ids_trip find ids when v(out)=$&half rise=1
    echo "gm_{$device} = $&gm_trip"
    echo "ids_{$device} = $&ids_trip"
    let index = index + 1
  end
  let gmb = abs(@n.xcmp.xmn2.nsg13_hv_nmos[gmb])
  meas dc gmb_trip find gmb when v(out)=$&half rise=1
  echo "gmb_xmn2 = $&gmb_trip"
  set devices = ( xmn1 xmn2 xmp1 )
  set kinds = ( nmos nmos pmos )
  let index = 1
  while index < 4
    set device = $devices[$&index]
    set kind = $kinds[$&index]
    let gds = abs(@n.xcmp.{$device}.nsg13_hv_{$kind}[gds])
    meas dc gds_trip find gds when v(out)=$&half rise=1
    echo "gds_{$device} = $&gds_trip"
    let index = index + 1
  end
end
.endc
.end
