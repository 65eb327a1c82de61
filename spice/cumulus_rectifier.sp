* cumulus_rectifier: power stage, bias and both channels
.include channel.sp

.subckt cumulus_rectifier ac_p ac_n vout vddc gnd pgnd_p pgnd_n ibias dly2 dly1 dly0
xpair ac_p ac_n vout pmos_pair
xbias ibias vbn bgood bgoodb vddc gnd bias_mirror
* vlim held at vddc, so the on-time is not limited
xchp ac_p vddc gnd pgnd_p vbn bgood bgoodb dly2 dly1 dly0 on_p on_n vddc channel
xchn ac_n vddc gnd pgnd_n vbn bgood bgoodb dly2 dly1 dly0 on_n on_p vddc channel

* estimated wire loads: bias lines and the interlock pair run the width of the macro
xwvbn vbn gnd cparasitic C=30f
xwbgood bgood gnd cparasitic C=30f
xwbgoodb bgoodb gnd cparasitic C=30f
xwonp on_p gnd cparasitic C=30f
xwonn on_n gnd cparasitic C=30f
xwacp ac_p gnd cparasitic C=50f
xwacn ac_n gnd cparasitic C=50f
.ends cumulus_rectifier
