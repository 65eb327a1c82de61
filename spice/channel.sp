* channel: one control channel and the NMOS switch it fires
.subckt channel ac vddc gnd pgnd vbn bgood bgoodb dly2 dly1 dly0 gate_on other_on vlim

* trip, pulse, on-time
xcmp ac vddc gnd vbn arm cmp cg_comparator
xpulse cmp en dly dlyb bgoodb pulse pulseb vddc gnd sr_latch
xdly pulse dly dlyb vddc gnd vbn dly2 dly1 dly0 vlim delay_cell

* re-arm once the terminal is back up
xsense ac vddc gnd rearm vbn rearm_sense
xarm rearm bgood dly dlyb bgoodb arm armb vddc gnd sr_latch

* no closing while the other switch is on
xlock ng pulseb armb other_on en gate_on vddc gnd interlock

* switch
xdrv pulseb ng vddc gnd gate_driver
xsw ac ng pgnd gnd nmos_switch

.ends channel
