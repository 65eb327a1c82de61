Design notes
============

Each entry is a design failure met on the way, with its cause and the fix, or
the reason it is still open. The figures up to "The drawn channel's wiring"
are from the schematic (transistors with estimated wire loads), and from there
on from the extracted channel unless an entry says otherwise. Each entry says
which run gave its
figures: a whole ``signoff run`` of CI, ``signoff sim`` of one bench, or a deck
run once outside CI. The entries are in the order the failures were met, so the
early ones describe benches and cells that have since changed.

Steady bench stopped at the first time step
-------------------------------------------

The first whole-circuit steady run stopped at 0.2 fs with "timestep too small"
on the coil terminal's current probe. The passes start with ``uic``, and only
the load capacitor carried an initial condition, so VOUT and VDDC stepped from
0 V to the precharge in the first femtoseconds while every control node started
at 0 V. The fix sets ``.ic`` on the tank nodes, VOUT, the load node and VDDC, so
the supplies start at their precharge and only the control's inner nodes settle.

Correction passes did not converge at 2.2 V
-------------------------------------------

With the full 4.7 nF on the output, VOUT at 2.2 V and 2 kohm still moved by
2.6 mV a cycle after 16 cycles, and three-point extrapolation was too
ill-conditioned to help (successive steps in a ratio of 0.97). A plain secant
step then jumped the EMF from 0.237 V to 0.127 V. The correction passes now run
with a quarter of the load capacitor, which does not change the mean output,
carry the tank state from pass to pass, and fall back to a proportional EMF
step whenever the secant slope is not within a factor of two of the
amplitude-to-EMF ratio. The measured pass has the full 4.7 nF.

Comparator dead below 1.6 V VDDC
--------------------------------

The first cut of cg_comparator clamped its comparison node with a PMOS (gate at
ground) so that the node never went below about 0.8 V. Its first gain stage is a
PMOS whose source is at VDDC, which trips only when the node falls below
VDDC minus a PMOS threshold. Below about 1.6 V VDDC those two can't both be
true, and the comparator never fired. At 2.2 V and 2 kohm the passive rectifier
holds VOUT near 1.4 V, so the steady run at 2.2 V collapsed to a passive 1.37 V
(VCR 0.62, 20 missed pulses) and start-up would have stalled there, which is the
false pass that the second review predicted. The clamp was removed, so the
comparison node follows the terminal down. The DC trip point is now 0.175 V at
1.3 V VDDC (ss, -20 C) and 0.315 V at 3.0 V (tt), and the comparator fires from
the passive level. The cost is that the first stage's PMOS gate sees VDDC plus
the terminal's undershoot, about 3.2 V at the top of the amplitude range while
the switch conducts.

On-time too short for VCR 0.88
------------------------------

The first delay cell gave 6.7 ns at 3'b100 (the planned 6 to 7.5 ns), and the
gate fell 7.6 ns after it rose. At 3.3 V and 1 kohm the switch then opened with
about 17 mA still flowing, which the tank capacitor took over. The typical
steady run gave VCR 0.879 against the 0.88 limit and PCE 84.9%. The conduction
window at that point is close to 10.5 ns when the switch is left on long enough
(10.35 ns in the earlier run with a longer pulse), so the planned on-time was
set from a window estimate that was too short. The ramp capacitors, fixed
and coded, were enlarged from 3.35 um to 3.7 um squares (about 1 ns a unit), which moves the
gate fall to about 8.5 ns at 3'b100. The typical run then gave VCR 0.891 and
PCE 86.2% at 3.3 V and 1 kohm, and reverse charge of 0.71% at 2.2 V and
2 kohm.

Note that once the switch opens with current still flowing, the current at
PGND drops to zero within the gate fall, so off_margin_ns reads about 0.4 ns
and does not show how far the natural current zero lies beyond the gate fall.
Both off_margin_ns and window_ns have since given way to open_current_pct
("The opening figure" below).

Correction passes against a wrong start
---------------------------------------

The steady bench was run at typical, 3.3 V and 1 kohm, with its first EMF set
0.7 and 1.3 times the loaded-tank estimate, from copies of the deck run once
outside CI and not kept in the repository. From 0.274 V the passes went to 0.397, 0.416 and 0.413 V
and the record's amplitude was 3.316 V with 7.7 mV of drift. From 0.509 V they
went to 0.432, 0.400 and 0.407 V, with 3.296 V and -2.5 mV. Both are inside the
1% amplitude and 0.5% drift acceptance of the measurement.

Before that check, the measured pass started VOUT from the last pass's mean,
and the output then rose by 11 to 12 mV over the ten measured cycles at 3.3 V
(0.4% against the 0.5% acceptance). The passes run with a quarter of the load
capacitor and four times its ripple, so their mean sits below the mean under
4.7 nF. The precharge is now the pass's peak output less a quarter of the
distance from peak to mean.

Start-up with the pulse latches set
-----------------------------------

One start-up run at typical, 2.2 V and 2 kohm, began with both pulse latches
forced set and VOUT at 0.9 V. The switch gates rose to 0.56 V for about 5 ns,
until bias-good (still low) reset both latches, and then stayed below 10 mV
while VOUT charged passively. The run ended
at 2.040 V with no missed pulse in the last ten cycles, 5.24 us to 90% from the
0.9 V start. This was run once, outside CI, at typical only.

With the repaired channel, ``make review`` runs this case and a dip at all three
corners (``benches/review``, outside CI). From 0.9 V with both pulse latches
set, the gates rise to 0.70 V at typical, 0.29 V at slow_cold and 0.84 V at
fast_hot for about 5 ns, until bias-good (low at 0.9 V) resets the latches.
Both gates are above 0.4 V together for 5.3 ns at typical and 4.6 ns at
fast_hot in that first moment, which the interlock cannot prevent when both
latches start set. The runs then charge passively and end at 2.008, 2.002 and
2.002 V with no missed pulse, 4.87, 5.35 and 4.57 us to 90%. The dip case
starts the whole circuit at 2.2 V and 2 kohm with VOUT at 1.45 V for 0.6 us,
the state in which the first cut locked. VOUT rises by 28, 23 and 28 mV
(typical, slow_cold, fast_hot) and both gates are never above 0.4 V together
after the first 20 ns. The first 20 ns are left out because the run starts with
VDDC at 1.45 V and every inner node at 0 V, and both drivers then pass a gate
pulse of about 0.6 V for 1.5 ns before the latches settle.

``make review`` was run again after the latches were made leaner (commit
fe57dcf, with the review deck given the start-up bench's tolerance and step).
The dip case is unchanged: VOUT rises by 29, 23 and 29 mV and both gates are
never above 0.4 V together after the first 20 ns. The forced-set case still
clears and starts (2.009, 2.003 and 2.003 V at the end, 4.83, 5.31 and 4.57 us
to 90%, no missed pulse), but the clear is slower at 0.9 V: the gates reach
0.89 V and both stay above 0.4 V together for 14, 28 and 6.7 ns (typical,
slow_cold, fast_hot), against 5.3, 0 and 4.6 ns with the earlier latches. The
clear of q is not what limits it: one run at slow_cold with the clear NMOS
(MN5) widened from 0.5 to 2 um, in a copy of the deck, gave 27 ns. A likely
cause, read from the netlists and not checked by a run, is the rise of qb,
which goes through MP6 in series with the 0.5 um set-input PMOS, where the
earlier latch also had its bias-good PMOS in that parallel group. This is
open. The start-up runs from 0 V (row startup_both_on) show no overlap at any
corner.


Start-up stalled at slow_cold
-----------------------------

The first cut's start-up run at slow_cold (ss, -20 C), 2.2 V and 2 kohm ended
at 1.299 V with 21 missed or extra pulses, and its t90 of 4.06 us was measured
against that stalled output. A 0.6 us run from VOUT 1.3 V showed the pulse
ending while the switch still conducted, the terminal bouncing to about 0.8 V
and the switch firing twice in a half cycle. A second reading of that record
found more behind it. rearm_sense could release only through a PMOS whose gate
cannot fall below a threshold, so below about 1.5 V VDDC it stayed set, and 83
of 95 re-fires of switch P came with the terminal never above VDDC/2. A
re-armed comparator fired at once, because its inner node was left high while
it was disabled, and both switch gates were high together for 128 ns, which
shorts VOUT through the PMOS pair.

Four changes closed it, each in an entry below: re-arm near VDDC from the
channel's own terminal, a comparator that is cleared while disabled, the
interlock, and a bias-good that waits for the bias to be whole. The start-up
runs at all three corners now end above 2.0 V with no missed pulse (see the
README's results).

Fingers narrower than the kit draws
-----------------------------------

Three sg13_hv fingers were under the 0.30 um that the kit's PCells draw and the
model card is fitted from: the comparator's reference device MN1 (0.2u/0.5u),
which sets the built-in offset, its second-stage sink MNA (0.15u/2u) and
rearm_sense's MPR (0.15u/4u). MN1 became 0.3u/0.75u and MNA 0.3u/4u, keeping
W/L, and MPR left with the old re-arm circuit. Widening MN1 alone moved the DC
trip point at typical from 0.316 to 0.374 V at 3.0 V VDDC, from 0.290 to
0.345 V at 2.0 V and from 0.186 to 0.214 V at 1.3 V, so the offset was
re-centred by narrowing the common-gate device MN2 from 3.6u to 1.7u. The
final cell trips at 0.315, 0.286 and 0.171 V. We kept MN2 at L = 0.5 um:
a version matched to MN1's length (4.5u/0.75u) gave the same trip point and
spread but was 0.3 ns slower. These figures come from a DC sweep of the
comparator alone, run outside CI and not kept. benches/comparator.sp now
prints the trip level on a 1 mV/ns ramp, which reads 2 to 4 mV lower.

Comparator fired on re-arm and drew a crowbar current
-----------------------------------------------------

While a comparator was disabled its bias was cut, so vg floated near a
threshold while the terminal sat 0.2 to 0.3 V below ground under the
conducting switch. MN2 then pulled the first-stage output low, the second-stage
node went high, and the comparator fired the moment it was re-armed. The same
state drew 176 uA for as long as the terminal stayed low after each pulse. MNV
now pulls vg to ground while disabled, a stronger keeper (MPK, 1u/0.4u) holds
the first-stage output high and MNR holds the second stage low. The comparator
alone at typical and 3.0 V draws 55 uW over a period with one firing, against
229 uW before, and re-enabled with its terminal high it stays quiet at every
corner (benches/comparator.sp, rearm_fires = 0 at the five corners).

Re-arm stuck set at low VDDC
----------------------------

rearm_sense is now a PMOS common-gate sense against VDDC, the mirror image of
the comparator. A PMOS diode from VDDC sets a gate line one threshold below it,
a wider PMOS with that gate and its source on the terminal pulls a node up once
the terminal is within about 0.25 V of VDDC, a mirrored sink pulls it down
otherwise, and two inverters restore full swing. The idle terminal sits at VOUT
(which is VDDC) plus the PMOS pair's drop, while a terminal that bounces after
an early opening stays far below, so the bounce can no longer re-arm the
channel. Run alone at ss and -20 C with terminal steps through 100 ohm, the
rising threshold is 0.194, 0.217, 0.235 and 0.237 V below VDDC at 1.2, 1.3,
1.5 and 1.8 V, the output swings rail to rail, and bounces to 0.8 V and to
VDDC/2 move it by less than 30 uV (decks run outside CI, and benches/rearm.sp
repeats the 1.2 V and 3.0 V cases). Our first version tied the sense PMOS's
body to its source, and the well's swing on the terminal then kicked the gate
line up by more than 2 V, so that at 3.0 V the output did not rise for 35 ns.
The body now sits at VDDC, which forward-biases it by at most 0.2 V while the
terminal is above VDDC.

Both switches on together
-------------------------

Nothing stopped a switch from closing while the other was on. The interlock
cell now gives each channel a gate_on output, high from the moment its pulse
latch sets until its gate is below an NMOS threshold, and lets its own pulse
latch set only while the other channel's gate_on is low. The time both gates
spend above 0.4 V is printed as both_on_ns and held at zero by rows on the
steady and start-up runs. Each switch gate also has a 200 kohm rhigh to its
source, so it stays off while VDDC is too low for the driver to hold it.

Bias-good released below the floor of the control
-------------------------------------------------

The first bias-good released as soon as IBIAS flowed, at about 0.9 V VDDC. We
first added a VDDC floor from a divider into an NMOS threshold, which released
at 1.18 V at ss and -20 C but, following Vtn, at 0.75 V at ff and 85 C. The
start-up run at fast_hot then showed both gates above 0.4 V together for
115 ns in all, at VOUT between 0.76 and 0.89 V. There IBIAS is already out of
its source's compliance, since vbn sits within a few tens of mV of VDDC, so the
delay cell ran its pulse past the half cycle and the comparator took tens of ns
to recover. When the interlock let go, both pulse latches set in the same
instant. The floor that matters is the bias itself, so bias-good now waits
until VDDC is about 0.1 V above vbn. A wide NMOS follower from vbn drives the
gate of a PMOS from VDDC, whose threshold cancels the follower's to first
order. Alone, the cell releases at 1.21 V rising and 1.14 V falling at ss and
-20 C, 1.13 and 1.05 V at typical, and 1.04 and 0.90 V at ff and 85 C. These
values lie below the passive output at slow_cold and 2.2 V, which reached
1.47 V after 12 us with the bias off (a start-up run outside CI). With it,
the start-up runs at slow_cold and fast_hot (``signoff sim`` of the start-up
bench) end at 2.006 V with t90 of 7.64 and 6.49 us, no missed pulse and no
overlap.

On-time spread over the corners
-------------------------------

The first delay cell's on-time at 3'b100 spanned 6.46 ns at fast_hot to
9.34 ns at slow_cold (VDDC 3.0 V), a ratio of 1.45, so VCR at fast_hot and
3.3 V missed 0.88 (0.873) while at slow_cold and 2.2 V the switch conducted
past its current zero. The MIM ramp capacitors are now thick-oxide NMOS gates
in inversion, whose capacitance rises on a fast die as the sensing PMOS's
threshold falls, and the sensing PMOS is long (2.5u/1u) so that its larger
overdrive offsets the threshold's fall with temperature. We tried a PMOS in
accumulation first, but it lost 29% of its capacitance at 1 V of gate bias,
against 7% for the NMOS. An unused code capacitor has its channel pulled to
VDDC, so it never inverts and adds only about 27% of a unit. The on-time at
3'b100 is 8.02 ns at typical, 8.33 ns at slow_cold and 7.70 ns at fast_hot
(VDDC 3.0 V), a ratio of 1.08 (1.11 at 2.0 V), and it moves by at most 1.3%
between VDDC 1.9 and 3.0 V. The unit's length sets the on-time at about
2.4 ns per um, and 2.22 um was kept because the rows hold with it (VCR 0.893 at
fast_hot and 3.3 V, and 1.64% reverse charge at slow_cold and 2.2 V, of which
1.46% comes after the current zero, in ``signoff sim`` of the steady bench at
slow_cold and fast_hot). These cell figures come from benches/delay.sp run
outside CI at each corner, and the rows ontime and ontime_floor now hold it in CI.

Two limits remain. The code step is 11.6% per LSB at typical and 3.0 V rather
than 12%, because of that leftover unit share. At 1.2 V and slow_cold the
capacitors are no longer inverted over the whole swing, so the on-time grows to
10.4 ns (8.9 ns at 1.3 V, 8.3 ns at 1.5 V and 1.7 V), and the code step shrinks
to 4.4%. The pulse still ends there and at 1.1 V.

Comparator late at the lowest VDDC
----------------------------------

At 1.2 V VDDC and slow_cold the comparator's output rises 0.7 to 1.1 ns after
the terminal crosses zero (benches/comparator.sp, lead_slow_ns and
lead_fast_ns), before the latch and driver add theirs. This only happens during
start-up, since VDDC is at least 1.7 V in operation, and it costs efficiency
there, not function.

Steady bench too costly and not settled
---------------------------------------

The multi-pass steady bench simulated 56 cycles, about 6 CPU minutes a run, and
with some 40 steady runs the whole CI could not fit 150 CPU minutes. Its
records also failed the stricter settling check at typical, with 10.9 mV
(3.3 V) and 11.9 mV (2.2 V) of VOUT still to go, because the precharge came from
quarter-capacitor passes. ngspice's cost here is set by time points, about 700
a cycle, and 84% of each is device evaluation. A looser maximum step, a looser
reltol and the KLU solver did not help (KLU was slower).

The bench is now one 23-cycle transient that is stopped and resumed. It starts
with the tank at its zero crossing, where both terminals sit at VOUT, with the
coil current of the loaded tank. Our first try put both terminals at VOUT/2,
where both PMOS devices conduct and short the tank. At the third, seventh and
eleventh cycle the output is stepped by a one-cycle charge to the last cycle's
VCR times the row's amplitude, and the EMF is set for the input power that
output needs, through the tank, scaled from the second correction on by what
the last EMF gave. An earlier version that set the first EMF from the
measured input resistance alone went 1% low, because the control's own start
still loaded the tank at the third cycle. The last ten cycles are measured. On
the first cut's circuit at typical, the record is within 0.04% of the row's
amplitude with 0.9 mV (3.3 V) and 0.3 mV (2.2 V) still to go, and PCE, VCR and
reverse charge agree with the old bench within 0.01 point, 0.0006 and 0.01
point (decks run outside CI). A version with two
corrections and 21 cycles left 2.4 mV to go at 3.3 V, and a 0.5 ns maximum step
or trtol of 12 (15 to 26% less CPU) left 2 to 3.5 mV, with reverse charge moved
by up to 0.14 point, so neither was taken. Each run costs about 3.5 CPU minutes.

The output's time constant in the settling check is C_L (R_L || R_S) with
R_S = 1 kohm. A load step at typical, with the EMF held, gave R_S of 640 ohm at
3.3 V and 621 ohm at 2.2 V, and the output settled about 1.3 times slower than
that predicts, so 1 kohm covers both with some margin for the corners, which
were not measured.

Device voltage of the control
-----------------------------

Wherever a control node follows the terminal, the device between it and VDDC
sees VDDC plus the terminal's undershoot. At 3.3 V peak (VDDC 3.0 V, terminal
from -0.3 to 3.2 V) the comparator's MPA sees 3.26 V gate-source and MP2 and
MPK 3.26 V drain-source once it fires, MN2 3.30 V drain-source while disabled,
and MN2's gate-source 3.20 V with vg now grounded and the terminal high.
rearm_sense's inverter input follows the terminal to VDDC + 0.2 V, so MN1, MPF
and MNS see up to 3.20 V. All are above the 3.0 V that the model card gives for
sg13_hv, by up to 0.3 V, at the top of the amplitude range only. These come
from runs of each cell alone outside CI, since no bench figure prints them.

Planted fault no longer caught
------------------------------

The first CI run with the new steady bench did not catch the planted fault
(channel N held reset). With one switch dead the differential voltage is
lopsided, +3.346 V against -3.258 V, and the bench had aimed at half the
peak-to-peak value while the measurement, as the plan defines it, takes the
larger peak, so the record was rejected as 1.4% off its amplitude. The bench
now aims at the larger peak, as the first-cut bench did. The broken circuit
then still had 7.9 mV to go after 23 cycles, because the corrections assume a
working rectifier. A rejected record gives the row no value, which is no
catch, while the plan counts a switch that does not fire as a circuit failure
and not as a bad record. The measurement therefore gives the pulse figures
(missed_pulses and both_on_ns) of an unsettled record with missed pulses, and
no others, and says why. The function rows then fail on a value, every other
row on that run still fails for want of one, and a record with every pulse in
place is rejected as before (pytest
test_dead_switch_reported_from_an_unsettled_record).

CI over its CPU budget
----------------------

The whole CI must stay within 150 CPU minutes so that a 2-core machine
finishes inside CI's 120 minutes. The CI runs of commits d294dd7 and b4af52e
took 199.1 and 222.4 CPU minutes with the same simulations. Of the second,
read off its run logs: 38 steady runs (six at the corners and 32 mismatch
samples) 139 minutes, three start-up runs 69, the planted fault's steady run 2,
the crossings 7.5 and the delay bench 5. Every run then used reltol 1e-4,
trtol 12 and ngspice's default chgtol.

Where the time goes. ngspice's resource report of one steady run (typical,
3.3 V, 1 kohm, run outside CI) gave 16,071 accepted and 4,462 rejected time
points, 75,443 Newton iterations, and 84% of the time in device evaluation.
Each sg13_hv instance carries seven internal nodes of the kit's PSP model
(gate and bulk resistances, inner source and drain, a noise node), so 237
transistors made 1,818 equations. A higher Newton iteration limit (itl4 20
and 30) changed no count at all, so the rejections come from the truncation
error control. That control holds each device charge to reltol times the
larger of the charge and chgtol; with reltol 1e-4 and the default chgtol of
1e-14 C the floor is 1e-18 C, while a small logic transistor holds less than
1e-14 C. The logic edges, not the coil waveforms, set most of the time points.

What was tried, each on single steady runs outside CI, timed with
/usr/bin/time while six to eight other runs shared the machine, against a
reference run at reltol 3e-5 and trtol 7, all with the earlier latches
unless stated:

- reltol 1e-3: 41% less CPU at typical with the 0.2 ns step. At slow_cold,
  2.2 V, run with a 0.1 or 0.15 ns step, the reverse charge rose by 0.1 to 0.2
  point and the off margin fell from 0.67 to 0.33 ns; the likely cause is the
  delay cell's slow comparison node, which then moves by a few millivolts
  inside the Newton tolerance. With the 0.1 ns step it saved 38% at typical
  but only 17% at slow_cold.
- A larger maximum step (0.3, 0.4 and 0.5 ns) with any looser tolerance
  stopped with "timestep too small" in some runs, and at 0.3 ns saved nothing
  where it ran, since the truncation error then sets the step.
- chgtol 1e-13 (the floor back at ngspice's default of 1e-17 C, reltol kept
  at 1e-4, trtol 12): 38% less at typical and slow_cold, with PCE within 0.07
  point, VCR within 0.0003 and reverse charge within 0.15 point of the
  reference. On the lean latches, with trtol 12, it stopped with "timestep
  too small" at fast_cold (a crossing)
  at the end of an on-time, where the step had stayed at 0.2 ns through the
  delay cell's output edge. With ngspice's default trtol of 7 it ran.
  A bench that made a stopped run again with the tighter floor was tried and
  dropped: signoff counts the error that the stopped run leaves in the log,
  and rightly, since the log is its record of what was simulated.
- Leaner latches (entry below): 237 transistors down to 213.
- chgtol 1e-12 with trtol 7, on the lean latches, is now set in every
  configuration. Against chgtol 1e-13 with trtol 7 on the same circuit
  (131 against 161 s at typical, 118 against 140 s at slow_cold, 2.2 V, 132
  against 155 s at fast_hot) it moved PCE by up to 0.16 point, VCR by up to
  0.0007, reverse charge by up to 0.12 point and close_ns by up to 0.05 ns.
  Every row keeps a margin at least ten times that in the CI run of commit
  fe57dcf: PCE 11 points, VCR 0.013 at fast_hot, reverse charge 2.4 points,
  the output 39 mV.
- The start-up run takes reltol 1e-3 with the default chgtol, trtol 12 and a
  0.2 ns step (reltol 1e-4 at 0.5 ns before). With the earlier latches it read
  t90 7.635 us and a final output of 2.0076 V at slow_cold, against 7.635 us
  and 2.0059 V with reltol 1e-4, for 790 against about 1,180 CPU seconds. The same
  tolerance at the 0.5 ns step, and chgtol 1e-13 or 1e-12 at 0.5 ns, stopped
  with "timestep too small" between 5.4 and 12.7 us. chgtol 1e-13 at 0.2 ns
  ran but saved only 10%.
- Earlier: the multi-pass bench (56 cycles) became one corrected run of 23
  cycles; 21 cycles left up to 2.4 mV of output still to go, and the
  specification asks for about thirty. Trapezoidal integration moved reverse
  charge through ringing in the switch current; KLU was slower; bypass,
  looser vntol or abstol changed nothing. A start-up run of 12 us fails the
  0.5% settling of its final output at slow_cold, and 13 us reads t90 0.15 us
  short.

The whole CI run of commit fe57dcf on a fresh clone, with every change
above, took 135.1 CPU minutes (user 134.5, system 0.6) and 20.9 minutes on 8
cores, within the budget, and no run in it stopped early. A spread of a tenth,
as between the two earlier runs, would still keep it under 150. Its slow_cold
record at 3.3 V had 4.94 mV of output still to go, just inside the 5 mV
acceptance: there the three corrections swing the amplitude (3.41, 3.17 and
3.27 V), because the first is read while the control is still starting. Every
other record had at most 3.7 mV to go. A steadier first correction is still
open.

Latches too costly
------------------

The two latches of a channel were 40 of its 109 transistors: each latch
inverted bias-good and its reset for itself, and the arm latch carried an
enable input tied high. Bias-good's complement (bgoodb) now comes from the
inverter that bias_mirror already had for its hysteresis, upsized to 1 um to
clear all four latches, and the reset's complement is the delay cell's own
NAND output, brought out as outb. sr_latch is now q = NOR(qb, r, clr) and
qb = NOT(q + s g rb), 14 transistors: the pulse latch's set gate is the
interlock's enable (which already requires the arm latch, and so bias-good),
the arm latch's is bias-good. The channel gains a bgoodb pin. The set stack
is three high instead of four, so the switch now closes earlier (close_ns
-0.18 against -0.02 ns at typical, 3.3 V, in the CI runs of fe57dcf and
d294dd7), and outb's load adds about 0.1 ns to the on-time (8.42 against
8.31 ns at slow_cold, 3.0 V, from the delay bench in the same two CI runs). Reverse charge rose with
both and with the looser charge floor: at slow_cold, 2.2 V it is 2.61% with
2.30% after the current zero (1.56% and 1.38% before), within the 5% limit and
the 3% aimed at for the part after the zero. The offset was not re-centred.

Delay bench lost bias-good at 1.2 V
-----------------------------------

After the latch change, ``signoff sim`` of the delay bench gave no figure at
slow_cold, 1.2 V: bias-good stayed low, so the latches were held clear and no
pulse came. At slow_cold bias-good rises at 1.21 V and falls at 1.14 V, so at
1.2 V its state is whatever the operating-point solver picks. In the rectifier
VDDC reaches its floor from above, so the bench now starts VDDC 0.3 V above the
row's value and brings it down within 1.5 ns. The next run at slow_cold, 3.0 V
then stopped in the operating point itself ("Transient op failed"); a nodeset
that starts both latches reset closed it, and all six runs gave figures.

The delay bench's operating point
---------------------------------

signoff notes that the delay bench's operating point converged only through
ngspice's transient fallback, which can leave latches unsettled. The bench
resets both latches through their pins before the first pulse and measures
the second, so its figures do not depend on that start.

The drawn channel's wiring
--------------------------

The channel is drawn by ``layout/channel.py`` as one strip: a row of PMOS under
a tap rail, a row of NMOS over the gnd rail, and Metal3 tracks between them.
Every terminal that is not on a rail rises to its net's track (Metal2 from the
PMOS row, Metal4 from the NMOS row), so the routing follows from the netlist
and the placement lists. The first extraction, run with ``signoff sim`` of the
steady bench at typical, 3.3 V and 1 kohm outside CI, gave PCE 84.3% and
reverse charge 8.85%, all of it after the current zero, where the schematic
had given 87.3% and 0.55% (CI run of fe57dcf). The switch closed 0.98 ns after
the crossing instead of 0.18 ns before it. Three layout faults were behind
most of it, each found in the extracted capacitance of a net:

- The coil terminal's sense track ran beside the pulse latch's qb (pulseb)
  for most of the strip, 19 fF between the two. The ac track now takes the
  lowest track with a gnd track beside it over its whole length, so it
  couples to nothing that switches.
- pulseb ran from the pulse latch at the left to the driver and the
  interlock at the far end (53 fF). They now sit next to the pulse latch, and
  the delay cell follows them (26 fF, then 22 fF).
- Tracks were packed by their left ends alone, so a net of the PMOS row could
  sit next to the NMOS row with long risers. Each net now takes the free
  track nearest its own row. The channel's wiring fell from 550 to 504 fF and
  the comparator's inner nodes from 8 to 12 fF to 5 to 7 fF.

The leaf cells' estimated wire loads came out with the drawing, since the
extraction now gives their wiring and LVS can't match an ideal capacitor. The
delay bench loads the cell's outputs with the 10 fF that the cell held.

Latch and delay cell re-tuned for the drawn wiring
--------------------------------------------------

With the layout faults mended, the channel bench (the channel alone, its
terminal driven as at 3.3 V and 1 kohm, then fed from the bias_mirror cell
rather than today's bias fixture) still gave a 12.4 ns gate pulse on the
extracted channel at typical, against 9.4 ns on the schematic with its
estimated loads, and the switch closed 0.45 ns later. At slow_cold and 2.2 V
the steady run gave 21.6% reverse charge. Probing the channel's nets in both
runs split the extra 3 ns of on-time into the ramp (1.5 ns, from 24 fF of wire
on it against the 5 fF estimate), the rise of the latch's qb after its reset
(0.7 ns, through two PMOS in series onto 22 fF of wire) and three smaller
steps in the reset path. At slow_cold and 2.2 V the latch's qb rise took
2.4 ns against 0.9 ns.

Widening the latch's PMOS showed a race that the schematic already had. The
delay cell ends its reset as soon as the pulse latch's q falls, because its
NAND pulls the reset back up from that input, and the set stack then sees the
comparator's output, the enable and rb all still high. On the schematic at
slow_cold and 2.2 V the reset ended at 9.75 ns and the comparator's output
fell at 9.77 ns. The pulse latch was not set again only because its qb had not
yet risen. On the extracted channel qb could only rise once the comparator
had cleared, through the 0.5 um PMOS of its set inputs.

The changes, all in the schematics:

- sr_latch: q's pull-up stack 2 to 4 um, its reset NMOS 1 to 2 um, qb's
  pull-up 2 to 6 um and 1 to 4 um, the PMOS of the set inputs 0.5 to 2 um,
  and the set stack 0.5 to 1 um. Both latches share the cell.
- delay_cell: the NAND's pull-up from its input 3 to 0.5 um, so that the
  reset lasts until the comparator and the enable have fallen (at slow_cold
  and 2.2 V the enable now falls 2.3 ns before the reset ends).
- delay_cell: the ramp capacitor unit from 3 x 2.22 um to 3 x 1.75 um, to take
  back the ramp's 21 fF of wire.

The channel bench on the extracted channel then gave 9.4 ns and +0.09 ns at
typical, 9.7 and +0.25 ns at slow_cold, 9.2 and -0.03 ns at fast_hot, and
10.6 ns and +0.57 ns at slow_cold with the terminal of 2.2 V. The steady runs
on the extracted channel (``signoff sim`` outside CI, with the switch then
drawn as 32 fingers) gave PCE 86.6% and reverse charge 0.35% at typical,
3.3 V, 86.1% and 0.51% at fast_hot, and 2.06% at slow_cold, 2.2 V.

The delay cell alone at VDDC 3.0 V now gives 6.6 to 7.1 ns on its bench, below
the 7.4 to 8.8 ns that the row ontime asked of it. That window was set for the
cell with a 5 fF estimate on its ramp. The on-time is now judged where the
ramp's real wire is, as the switch gate's pulse on the extracted channel, in
signoff/channel.toml and at the crossings (8.5 to 10.5 ns). The delay cell
alone keeps its floor row at 1.2 V.

Steady bench: the first correction at slow_cold
-----------------------------------------------

On the extracted channel the slow_cold record at 3.3 V failed the 5 mV
settling check (5.4 mV still to go), where the schematic had passed it by a
hair. The record showed why: the bias line starts at 0 V and charges from
10 uA, and at -20 C channel N missed its first pulse, so the first
correction read an amplitude 3.3% high and the next two swung. The bench now
starts the bias line at 0.9 V with the rest of the precharge, and both
channels fire from the first cycle. The same record then had 0.24 mV to go,
and the three corrections read 3.32, 3.26 and 3.29 V.

CPU time of the drawn channel
-----------------------------

The extracted netlist simulates each drawn finger as its own transistor. The
switch was first drawn as 32 fingers of 5 um, and a steady run on the
extracted channel took 173 CPU seconds at typical against 131 on the
schematic. Merging the switch's fingers in pairs in a copy of that extracted
netlist gave 146 seconds and the same figures within 0.1 point of PCE and
0.02 point of reverse charge, so the switch is now drawn as 16 fingers of
10 um. Merging every group of parallel fingers into one device with ng was
tried too and not taken: it moved reverse charge from 3.5% to 10%, so the
extracted netlist is simulated as Magic writes it.

The whole CI run of commit a3cb2b8 still took 165.8 CPU minutes (user 165.2,
system 0.6) and 26.1 minutes on 8 cores. Its split, from the runs' own
times: 38 steady runs of about 149 s (94 minutes), three start-up runs of
about 1,190 s (60 minutes, against about 13 on the schematic each), and
about 11 minutes for the rest. Both long benches ran at their 0.2 ns maximum
step nearly all the way (75,800 time points over the start-up's 15 us), so the
step bounds their cost. Tried outside CI on copies of that run's decks:

- The start-up run at a 0.25 ns step: 1,038 to 1,069 CPU seconds run three
  at a time beside three steady runs, t90
  within 0.5 ns and the final output within 0.5 mV of the 0.2 ns run at each
  corner (t90 6.860, 7.597 and 6.346 us, 2.006, 2.000 and 2.001 V). Taken.
- The steady run at a 0.25 ns step. Against 0.2 ns it moved PCE by -0.06, +0.04 and -0.07 point, VCR by
  -0.0013, -0.0004 and -0.0009, and reverse charge by +0.13, -0.26 and +0.13
  point (typical and fast_hot at 3.3 V, slow_cold at 2.2 V). The rows keep at
  least nine times that as margin (reverse charge 2.5 of 5% at slow_cold,
  2.2 V; VCR 0.014 above 0.88 at slow_cold, 3.3 V). Taken.
- The switch as 8 fingers of 20 um, emulated by merging the 16 in pairs:
  134 against 121 CPU seconds, no saving within the spread of single runs,
  and the drawn 8-finger switch had 0.437 ohm of strap and via resistance.
  Not taken.

The whole CI run of commit 73fda87, with the 0.25 ns step in both benches,
took 158.2 CPU minutes (user 157.5, system 0.7), still over the budget. The
run of a3cb2b8 had shared the machine with these trials for part of its time,
so how much of the 7.6 minutes the steps saved is not known; by their files'
times the start-up runs took about 1,250 s each and the steady runs about
154 s, no less than before.

The layout script was then made to draw each device with the fewest fingers
of at most 4 um, instead of splitting it into the schematic's own finger
count (the latches' widened PMOS had become two or three fingers each, the
driver's last stage twelve). The channel went from 139 to 129 transistors in
the extraction, its bench moved by under 0.1 ns, and the whole CI run of
commit fdc1e67 took 104.1 CPU minutes. But two of its forty steady records
missed the 5 mV settling acceptance: mismatch sample 11 at 3.3 V had -5.1 mV
of output still to go, and fast_cold at the crossings -10.2 mV. A fourth
correction, tried on copies of both, mended the second (-3.3 mV) and made
the first worse (-8.1 mV). The steady bench's corrections leave a few
millivolts that depend on small changes of the circuit, and this is still
open. The finger counts went back to the schematic's (commit b896209).

The whole CI run of commit b896209, the same tree as 73fda87, took 136.3 CPU
minutes (user 135.6, system 0.6) and 23.4 minutes on 8 cores, within the
budget, with every steady record accepted. The two runs of that one tree, 158.2
and 136.3 CPU minutes, show how much the machine alone moves the figure, so
the margin is small. Fewer fingers in the drawing would give the most back,
once the steady bench's last correction is steadier.

First checks of the drawing
---------------------------

The first runs of ``signoff run signoff/channel.toml --only drc`` on the
drawing found thick-oxide gaps of 0.06 um between the devices' own
ThickGateOx (TGO.e), Metal2 and Metal3 via pads under the minimum area
(M2.d, M3.d), stripes of 0.3 um devices too small with their via pad (M1.d),
Via1 at the tap rails' ends without their end-cap (V1.c1), and contacts and
pSD too close where the ring's sides met the rail (Cnt.b, pSD.b). Each row
now has one continuous ThickGateOx, the pads are 0.5 um tall, the ring's sides
stand 0.3 um clear of the rail with pSD and Metal1 bridging the gap, and the
rail vias start 0.4 um in. The first LVS left the re-arm sense's isolated
PMOS source off its track, since a terminal on its own well had been taken
for a rail; it now both ties to its well's tap and rises to its track.

The channel's rows first failed with "bias_mirror has no layout yet": the
bench fed the channel from the bias_mirror cell, which is not drawn, so its
rows could only be met on the schematic. The bench now makes the bias line as
the mirror does, with a diode-connected device and the mirror's MIM
capacitor, and releases bias-good from a source through 1 kohm after 60 ns.

The switch path's resistance
----------------------------

The capacitance-only extraction leaves out the resistance of the switch's
straps and vias, so ``make straps`` solves it from the drawn geometry as a
resistor network (``layout/straps.py``, sheet and cut values from the kit's
parasitic tables). The drain and source stripes are Metal2 to Metal4 over the
fingers, joined to Metal2 to Metal5 plates above and below the device and to
TopMetal1 strips at the cell's edges. At the kit's typical values the path
from the fingers to the ac and pgnd strips is 0.370 ohm (0.189 on ac, 0.181 on
pgnd, ``make straps`` on commit b896209), under the 0.5 ohm budget. At the kit's high-end values it is
0.627 ohm, over it. The contacts and Via1, fixed by the PCell's finger width
and the stripe width that the spacing rules allow, are 0.22 ohm of the
typical figure.

The opening figure
------------------

window_ns and off_margin_ns were read off the switch's own current, which the
opening cuts off, so at typical, 3.3 V and 1 kohm off_margin_ns read +0.31 ns
while the switch opened with about half its peak current still flowing. The
measurement now gives open_current_pct, the switch current at the gate's fall
through VDDC/2 as a share of that cycle's peak, worst and best over the ten
measured cycles of both switches. On the steady runs made while it was
written (``signoff sim`` of one bench on the extracted channel) it reads
34.2% at typical, 3.3 V, 5.7% at typical, 2.2 V, 29.5% at slow_cold, 3.3 V
and -0.24% at slow_cold, 2.2 V. Note that the gate falls through VDDC/2 about
0.2 ns into its 0.4 ns fall, when the channel has already given up part of
the current. Read at 0.9 VDDC the same records give about 50% at typical,
3.3 V and -15% at slow_cold, 2.2 V. We keep VDDC/2, where the closing time is
taken too, and the model reads its own current at the same point.

Three tries at a steadier last correction
-----------------------------------------

The steady bench's third correction sets the output from the last cycle's
VCR, read while the output and the tank still move, so a few millivolts are
left for the measured cycles. Three changes were tried on copies of the bench
(``signoff sim`` of single runs), with settle_mv at typical and slow_cold at
both points and on four mismatch samples at typical, 3.3 V:

- A fourth, output-only correction from the net current into C_L over the
  first cycle after the third (24 cycles). That cycle still carries the
  tank's response to the last step, and typical, 3.3 V went from -0.28 to
  +5.40 mV, a failure. Dropped after that run.
- EMF corrections after cycles 3, 6 and 9, then an output step after cycle
  13 from the slope of cycles 11 and 12 times the output's time constant (24
  cycles). The corners came within 0.15 mV, but the samples spread from
  -0.69 to +3.78 mV against -3.20 to +0.27 mV before, because a slope read
  over two cycles is multiplied by tau/T, about 32 at 1 kohm and 42 at
  2 kohm, and the closer corrections left a larger third step.
- The later corrections reading power, peaks and VCR over two cycles (23
  cycles). The amplitude landed closer, but every record moved by about
  +1.9 mV (up to 3.6 mV).

None narrowed the spread, so the bench is unchanged. The cause shows in the
records of the mismatch samples, which are not periodic. In the CI record of
sample 4 at typical, 3.3 V (settle_mv -3.20 mV) the closing time of each
switch walks between -0.15 and -0.03 ns from cycle to cycle, and the input
power by about 0.4%, while the nominal record settles smoothly to a closing
of -0.148 ns and a constant input power. It is the solver, not the circuit.
The same deck with a 0.125 ns maximum step gives closings within 0.01 ns from
cycle to cycle (and settle_mv +1.35 mV), while a step of exactly 1/296 of the
period (0.2494 ns) still alternates by 0.08 ns (settle_mv +1.27 mV). Where
the two channels differ, the time points slide across the switching edges
from cycle to cycle, and at a 0.25 ns step that moves each edge by up to
about 0.1 ns. Any short estimate of the output's slope picks the jitter up,
multiplied by the output's time constant. Halving the step would double the
cost of every steady run, and a clean estimate at the present step needs
about three more settled cycles (some 12% more CPU in every steady run).
Neither fits the budget today. The spread of settle_mv over the forty steady
records of the whole CI run of commit 777364c is -3.20 to +2.50 mV
(mismatch samples 4 and 10 at typical, 3.3 V), as in the run of commit
b896209, since neither the bench nor the circuit changed.

Planted comparator fault
------------------------

The first try at a circuit fault that moves a figure of the model swapped
both sizes of the comparator's input pair. The comparator then never tripped
on any terminal the bench drives, so the comparator bench's measures found
nothing and the run gave no figures, which ``signoff`` counts as a check that
could not run, not as a caught fault. The planted slip now swaps only the two
lengths: the pair's ratio falls from 8.5 to about 3.8, the static trip level
from 0.34 and 0.30 V to 0.14 and 0.10 V at slow_hot and fast_cold, and
comparator_lead from about 1.6 ns to -0.03 and -0.14 ns, against its 0.5 ns
floor (``signoff sim`` of the comparator bench on a patched copy).

Model bench: the off switch's diode
-----------------------------------

The model was planned with the switch's drain junction as the diode that
carries the tank current once the switch opens. The block run of the switch
alone (``benches/model/switch.sp``) showed that in the kit's model the body
junction carries none of it: with the gate at PGND and the terminal below
ground the channel conducts in reverse, 0.49, 0.62 and 1.07 V at 0.1, 1 and
10 mA at typical, fitted as a diode with n of 1.55 and 39 ohm in series. That
current flows to PGND, so the model now counts it as switch current, as the
bench's reverse charge and open_current_pct do.

Model bench: the spread of the trip level
-----------------------------------------

The first formula for the trip level's spread gave 15.45 mV at typical, about
4% high, because it left out MN1's own output conductance at vg. With it the
formula gives 14.89 mV. Outside CI, a run of 150 mismatch seeds whose trip
levels were regressed on each device's drawn values gave 14.81 mV, and the
plain spread of 260 seeds 13.9 +- 0.6 mV. The second stage's pull-down also
follows vg and is left out, since it moves the level by under 1%.

Model bench: the terminal deck at slow_cold
-------------------------------------------

The deck that measures each terminal's capacitance first started with its
supplies up, and at slow_cold both gmin and source stepping failed, after
which ngspice fell back to a transient start. The deck now starts every
source from 0 V, and no run of it reports a failed operating point.

Model against the transistors
-----------------------------

At typical, 3.3 V and 1 kohm the model gave PCE 86.45% against 86.61% on the
transistors, and at slow_cold and fast_hot 86.29 and 85.91% against 86.39 and
86.13% (``signoff sim`` of the model bench at the three corners, commit
777364c). PCE agrees far inside 3 points, but the timing did not at first:
the model closed the switch 0.32 ns later than the transistors (+0.17
against -0.14 ns) and opened it with 20% of the peak current against 34%.

Most of the closing's difference is the steady bench's own step. The block
run of the extracted channel measures 2.00 ns from the trip level to the gate
at VDDC/2 at a 0.1 ns maximum step, and the same deck at the steady bench's
0.25 ns step gives 1.79 ns, which is what the steady record shows. A steady
run at typical, 3.3 V with a 0.1 ns step (outside CI, 3.1 against 1.5 CPU
minutes) gave PCE 86.80% (86.61), VCR 0.8996 (0.8979), reverse charge 0.58%
(0.77), close_ns +0.03 (-0.14) and open_current_pct 35.4% (34.2). Every row
is on its pessimistic side at the coarser step, so the bench keeps it. The
gate pulse in the steady record is 9.24 ns against 9.45 ns on the block run,
which the terminal's faster fall at the opening in the whole circuit may
explain, and the rest of the opening's difference comes from there.

Two things in the model itself were mended. It looked the comparator's delay
up at the terminal's slope where it crossed the trip level, while the block
table is indexed by the slope at the zero crossing, so it now converts one to
the other through the sine that the block run drives. A first try at a table
indexed by the slope at the trip level failed at once: at VDDC 3.0 V a slope
of 0.10 V/ns there needs an amplitude below VDDC, so the source never crossed
zero and a measure of the block run failed. The model also gave no reverse
charge at typical, against 0.77% on the transistors. Its late part (0.41%,
0.39% at the finer step) is nearly all displacement current through the
switch's drain-to-PGND capacitance (0.13 pF, from
``benches/model/terminal.sp``) as the terminal rises after the opening, and
its early part (0.36%, 0.19% at the finer step) comes mostly with the coarse
step's earlier closing. The displacement current carries no energy, but the
bench's reverse charge counts it, so the model now adds it to the switch
current and gives 0.35%.

CPU time with the model bench
-----------------------------

The model bench adds one steady run and fourteen short block runs to CI. In
the whole CI run of commit 777364c it took 2.5 CPU minutes (63.6 s of block
runs, 85.3 s for the steady run), and the whole run took 98.8 CPU minutes.
The whole run of commit adb2c27 an hour later, whose simulations are the
same, took 154.2 CPU minutes, with the model bench at 101.6 and 135.6 s and
each start-up run at about 1,090 s of wall time. Every simulation ran about
1.6 times as long, so the machine's speed, not the design, decided whether
the budget held. With the three start-up runs at some 18 CPU minutes each on
a slow machine, the budget is open again (signoff/pending, ci_cpu_budget).

The whole CI run of commit cac9c4a, whose simulations are again the same
(the channel bench now sets its code from a parameter, and the leaf
schematics were redrawn with the same netlists), took 140.8 CPU minutes (user
140.2, system 0.6) and 22.9 minutes on 8 cores, with the machine otherwise
idle, and that of commit 7163966 half an hour later 125.2 CPU minutes and
20.7 minutes. The model bench's steady run took about 102 CPU s in ``make
sweep`` an hour earlier, between the 85 and 136 s of the two runs above. The
budget holds in both runs, so ci_cpu_budget is off the pending list, but a
machine as slow as the one of commit adb2c27's run would exceed it.

On-time code of the channel bench
---------------------------------

For the code sweep the channel bench takes its code from a parameter, which
each corner of ``signoff/channel.toml`` and ``signoff/crossings.toml`` sets to
3'b100 and ``--at code=N`` overrides. The first version drove each code pin
from a B source whose value was a braced expression with a minus sign in it,
and code 3'b111 gave exactly the pulse of 3'b100. A deck of its own showed why:
ngspice evaluated ``{floor(code/2) - 2*floor(code/4)}`` inside the B source to
-1 instead of 1, so dly1 and dly0 were driven below ground. Each bit is now a
``.param`` of its own and the B source multiplies it by VDDC. At code 3'b100
the channel bench gives the same 9.464 ns as before at typical.

Sweep point stopped at fast_cold
--------------------------------

In ``make sweep`` the steady run at fast_cold, 3.3 V and 5 kohm stopped with
"timestep too small" at 418 ns, in the sixth cycle, with ngspice naming the
coil's node (finding 33 of the design review); the runs at 3 and 10 kohm on
either side finished. Copies of the stopped run, run by hand outside CI, showed
that neither a higher iteration limit per time point (itl4 of 30 and 100) nor
a 1 Tohm shunt on every node (rshunt) moves the stop, which came at
418.371 ns each time. A finer maximum step carries through: 0.2 ns in
152 CPU s and 0.125 ns in 197 CPU s. Since the bench's tolerances (reltol,
chgtol, gear) stay as they are and a finer step is never less accurate,
``cumulus.points`` now runs a steady run that stopped on its time step once
more at 0.2 ns (``--rerun-step``), with the corner's own models and cells, and
keeps the first stop beside the rerun's figures. That point gave PCE 74.3%,
VCR 0.961 and 21.1% reverse charge. The CI benches are unchanged, since no
CI run has stopped this way. A stop that a finer step does not cure would
stay a row with its error.

Model against temperature
-------------------------

The model first scaled the switch and pair resistance from the corner's
block results by the lattice-scattering law, R ~ T^1.5. At typical, 3.3 V
and 1 kohm that gave VCR 0.868 at 85 C, below the 0.888 that the transistors
gave at the same point (``make sweep``), because the blocks themselves show
a smaller drift: from 25 to 85 C the switch's resistance rises by 23% and
the pair's by 11%, against 32% from the law. The sweep now runs the model
bench at typical process at -20 and 85 C as well, and the model interpolates
every block result between the temperatures at which it was taken (the
diode's saturation current on a log scale), keeping the law only outside
them. At 85 C the model then gives VCR 0.882 and PCE 85.3% against 0.888 and
85.7% on the transistors, and at -20 C 0.903 and 87.2% against 0.906 and
87.3%.

Model above VDDC 3.0 V
----------------------

The model's block results are taken at VDDC of 1.8, 2.4 and 3.0 V and held
at the ends. At 3.3 V and loads above about 1.2 kohm the output rises to
3.2 V, and the model then uses the 3.0 V results for the control's energy,
the on-time and the resistances. Its PCE there reads 1.2 to 2.3 points above
the transistors' at 10 kohm, against within 0.4 points at 1 kohm. A block
point at 3.3 V would close the gap, but 3.3 V is outside the output range
that the model is for, so it was not added.

Delay cell's vlim: the floor at the switch gate
-----------------------------------------------

The delay cell's ramp is now precharged to vlim instead of VDDC (MP1's source
on vlim, its body still on VDDC), so a limiter can shorten the on-time at a
fixed ramp current. Moving the trip level instead could only lengthen the
pulse, since MP5's source cannot rise above VDDC. On the delay bench
(``delay_vlim``, VDDC 3.0 V, 3'b100, schematic, whole CI run of commit
fd26f00) the on-time falls by 4.5 to 4.8 ns per
volt of VDDC - vlim, within 0.5 to 0.6% of a straight line, down to 2.5 ns at
a drop of 0.87 V (fast_hot) to 1.00 V (slow_cold). About 0.06 to 0.1 V further
the precharge reaches MP5's trip level and the pulse collapses to the gates'
own delay, about 0.3 ns in the cell. At vlim = VDDC the code table is the same
as before to the printed digit at all five corners (delay bench outside CI),
and the drawn channel's rows are unchanged (9.466 ns at typical against
9.464).

The drawn channel's wiring adds about 2.3 ns to the pulse, so the 2.5 ns floor
of the cell is about 4.8 ns at the switch gate, and the shortest pulse that
still follows vlim linearly is about 4 ns there. Whole-circuit steady runs on
the extracted channel with vlim held at a fixed drop (typical, 3.3 V peak,
outside CI) show what that means for a light load:

.. list-table::
   :header-rows: 1

   * - VDDC - vlim (V)
     - 0
     - 0.6
     - 0.85
     - 0.92
     - 0.96
     - 1.0
     - 1.2
   * - VOUT at 10 kohm (V)
     - 3.175
     - 3.196
     - 3.179
     - 3.169
     - 3.165
     - 3.122
     - 2.56
   * - VOUT at 5 kohm (V)
     - 3.150
     - 3.155
     - 3.128
     - 3.112
     - 3.098
     - 3.021
     - 2.56

The output holds near 3.1 to 3.2 V over the whole linear range and reaches
the set point only in the collapse between 1.0 and 1.2 V of drop, where the
on-time at the gate falls from about 4 to 1.5 ns. The model's 2.7 ns at
10 kohm and 3.5 ns at 5 kohm are gate pulses, below the linear range. So at
5 to 10 kohm the limiter must work in that steep part, with a gain on vlim
several times the 0.47 V/V of the onset at 1 kohm. The limiter clamps vlim
1.10 to 1.18 V below VDDC, past the collapse, so its floor is the collapsed
pulse. Open: the loop must hold its margin over that spread, or the fixed
part of the pulse must shrink.

Limiter divider and the real reference
--------------------------------------

The limiter's first cut was sized against an ideal 1.2 V reference. The
bandgap gives 1.1877 V, which would have put the set point at 2.924 V and the
overvoltage trip at 2.969 V, only 45 mV apart. The divider's lower segments
were retuned (set-point tap 0.4019, overvoltage tap 0.3959 of VOUT) and the
limiter bench now drives 1.1877 V: 2.9535 V and 3.0004 V at typical.

Limiter's pass device off while disabled
----------------------------------------

The limiter's bias is taken from vref through a resistor. In a whole-circuit
run whose reference started far from its value, vref rose to 2.8 V, the
bias current rose with it, and the current source on the pass device's gate
pulled that gate up. The pass device turned off although refgood was low,
vlim sagged to 0.3 V under the delay cells' precharge, and the on-time
collapsed. An NMOS (MRG) now holds the pass device's gate at ground while the
limiter is disabled, whatever the bias.

The reference in a whole-circuit start
--------------------------------------

The steady bench starts with uic from the tank's zero crossing. The first
whole-circuit runs with the bandgap and limiter in place stopped at the first
time step. Two causes were found. Each MIM capacitor's plate sits behind a
55 mohm series resistor, and the model's inner node starts at 0 V under uic,
so an initial value on the capacitor's terminal puts volts across 55 mohm.
And the transistors' and resistors' inner nodes (PSP and the poly resistors'
compact models) also start at 0 V, so an initial value on a small node is
pulled back within the first step. With initial values only on the
capacitors' nodes and their inner plates the run started, but the bandgap
then recovered from its scrambled state for over 1.5 us (vref 2.86 V at
20 ns, 0.52 V at 1 us), and its refgood rose at 1 us while vref was 56% low.
The limiter, enabled, saw a set point of 1.3 V and drove vlim to its floor.

A start from an operating point instead (no uic, the coil current of the
start set through a source that steps away after 1 ps) started typical at
3.3 V and 1 kohm cleanly: the three corrections read 3.277, 3.292 and
3.300 V, as with uic. Its output, 2.962 V open loop, lies 9 mV above the
set point, so the limiter already acts there and vlim fell by 30 mV over the
run, far slower than the bench's 23 cycles. At fast_cold the operating point did not converge and
ngspice fell back to a transient operating point, which left the output at
0.11 V. So the limiter is not yet wired into ``cumulus_rectifier``: the
channels' vlim is tied to VDDC, and every whole-circuit row still runs the
open-loop rectifier.

The revised bandgap, whose refgood compares vref with a second core, was
tried the same way under uic (capacitor nodes set, outside CI). Both cores
start from the same scrambled state, so at fast_cold vref and the second
core's level stood together near 2.8 V two cycles in and refgood rose for a
while; vref then fell through the set point's range and was still 0.55 V,
rising, 23 cycles in. Initial values on the transistors' inner nodes are not
taken at all: ngspice creates them after it reads the .ic lines and ignores
those (checked on the PSP gate node and the PNP's base). The reference can
therefore only start right from an operating point, or from 0 V as in the
start-up bench. What must come first: a refgood that compares vref
itself with a level of its own, and a start for the whole-circuit benches
that brings the reference and the integrator up at their operating values.

Limiter's follower rang
-----------------------

The first loop bench broke the loop at vlim with the usual 1 kH and 1 F and
showed at slow_cold a second gain peak near 316 kHz, about 30 times above
the first crossover. Started from its operating point with the averaged
rectifier as its load, the first-cut limiter oscillated at about 1 MHz at
typical and slow_cold, with the follower's nodes swinging 0.7 to 2.6 V and
vlim 0.25 V within 2 us. The follower's own loop (the PMOS follower on vlim,
the level shift and the pass device) had two low poles, at its output node
and at vlim with the 20 pF reservoir, and the reservoir's series resistor put
its zero near 120 MHz, far too high. A series RC of about 0.75 Mohm and 0.38 pF from
the follower's node to VDDC now damps it, and a 10 mV step at slow_cold
overshoots once without ringing.

Two more faults of that bench were found on the way. Broken at vlim, the loop
read about 0 dB up into the megahertz range, because vlim tracks VDDC, which
is VOUT, through its reservoir, so the break measured that inner path. And
the 1 kH, 1 F break read 48 dB at 5.6 MHz, which is numerical. The bench now
breaks the loop by a series source at the limiter's sense input, which draws
microamps from an 80 ohm source, and kicks the closed loop by 1 mV after each
AC analysis to show it settles, since an AC analysis cannot show an unstable
local loop.

The overvoltage comparator's trip spread 17.6 mV (sigma at VOUT, 30 samples at
typical on a copy of the limiter bench outside CI, schematic) with a 3 x 2 um pair and 1 x 1 um mirror,
too close to the 45 mV between the set point and the trip. A 12 x 4 um pair,
2 x 2 um mirror and a tail three times larger (without which the response grew
to 134 to 162 ns) brought it to 6.9 mV on the same deck.

Bandgap: mismatch and refgood
-----------------------------

The first bandgap (a 1:24 substrate-PNP core at 0.8 uA a branch, its
amplifier's NMOS pair at the emitter level) met every corner row, but 16
mismatch samples at typical spread vref by 0.67% (sigma), -1.3% to +1.2%,
against about 0.3% that the set point's budget leaves it. Its refgood only
checked VDDC's headroom and that the core ran, which let it rise during a
recovery with vref 56% low (above). The core now runs 1.6 uA a branch with
12 x 12 um mirrors, 1 um wide resistors and an 80 x 3 um amplifier pair with
degenerated loads, and refgood compares vref with a second, small core of its
own: two comparators hold it low unless vref lies within about 1.5% of that
level, with hysteresis. With vref pulled through a resistor at VDDC 3.0 V,
refgood is high 0.7 to 0.9% off and low 2.5 to 3% off at every corner
(schematic, whole CI run of commit fd26f00)
(refgood_window).

Sigma over 64 samples at typical (``signoff sim`` outside CI, schematic) is
now 0.35% (-0.78% to +0.97%; 0.27% over
the 16 samples of the project's seeds, which is luck of the draw), still
above 0.3%. The amplifier's pair dominates (3.6 mV of the vref spread), then
the mirrors (1.8 mV) and the load (1.6 mV). Every larger pair tried (100 x 4,
120 x 4, 100 x 6 um) put its gate capacitance behind R1 and slowed the loop
until vref_startup failed, and compensation capacitors, other kicks, larger
emitter ratios and heavier degeneration either broke the ramp or gained
nothing. Open: this is finding 37's reference share. The margins are thin
too: the ramp error at fast_cold is 0.93% against 1%, and the supply current
at typical 9.4 uA against 10 uA, up from 4.4 uA.

The bandgap's output noise at typical and VDDC 3.0 V (``make bandgap-noise``,
schematic, 10 Hz to 10 MHz) is 653 uV rms, 587 nV/rtHz at 1 kHz. The poly
resistors make 354 uV of it, 29% of the noise power: R1 306 uV and R2
158 uV, from their own spectra. The first bandgap gave 1,176 uV, 518 uV from
its resistors.

CPU time with the regulation's blocks
-------------------------------------

The whole CI run of commit fd26f00 took 71.9 CPU minutes (user 71.5, system
0.4) and 11.6 minutes on 8 cores. Its model bench's steady run at typical,
3.3 V and 1 kohm took 53.0 CPU seconds, so the whole run cost 81 such runs
against the 85 budgeted. Runs before the regulation's block benches cost
about 70, and the only simulations added since are these benches (the
bandgap's six transients at five corners, the limiter's ramps, the loop
bench's delay-cell transients, AC analyses and kicks, the delay cell against
vlim, and the bandgap fault at three corners); their own share was not timed.
The whole run of commit da28d9e, with the same simulations, took 68.9 CPU
minutes against a steady run of 55.7 CPU seconds on the same machine an hour
later, 74 steady runs, so the ratio itself moves by about a tenth from run to
run. The whole-circuit rows of the regulation
(a light-load steady pair at fast_cold and one step run) are still to come,
and with them the new blocks' transistors in every whole-circuit run, so the
next step must find savings first.

Delay bench read a stray pulse at code 1
----------------------------------------

The delay bench took the on-time of each code from the second rising edge of
the latch's input and the second of the cell's output. At code 1 and typical
the output pulses once at about 5 ns, before the first set, so that code read
-69.3 ns with no failed measure. The output's edge is now taken from the
input's edge onwards, and code 1 reads 4.53 ns. No row judges codes other
than 3'b100, whose figure did not change.

Figures printed from a failed case
----------------------------------

Read again after the CI run of commit fd26f00: the loop bench printed its
margins even when the delay cell's gain was not found or the operating point
lay outside the limiting range, and the bandgap bench printed its refgood
window count even when a pulled case gave no vref. Each counted the failure,
but no row reads that count, so a bench that could not judge would have
passed. Both now leave the figure out, so its row fails. No figure of that run
came from such a case.

Start-up stalled with a source that needs 0.2 V
-----------------------------------------------

The start-up bench fed IBIAS through 10u*(1 - exp(-V/0.05)), which conducts
63% of its current at 50 mV, while the README named a source that stops
conducting below 0.2 V across it. With such a source, 10u*0.5*(1 + tanh((V -
0.2)/5 mV)), ``signoff sim`` of the start-up bench at typical ended with the
output near 1.03 V, still moving by 31 mV over its last ten cycles, with six
pulses missed or doubled. The bias mirror alone (VDDC ramped from 0 to 3.0 V
in 20 us and back, IBIAS from VDDC, decks run outside CI) showed the cause.
The current flag was satisfied by 0.12 to 0.19 uA, and the headroom detector
released with VDDC 0.07 to 0.12 V above vbn. A source that needs 0.2 V holds
0.19 V across it while its current is still partial, so bias-good rose at
0.61 V (fast_hot), 0.75 V (typical) and 0.85 V (slow_cold) with a fifth of a
microamp flowing, and on the way down it never fell. The control then took
over with next to no bias.

Bias-good is now the NAND of two checks. The room detector compares a rhigh
divider of VDDC with vbn in an NMOS pair, so it rises once VDDC is 1.24 times
vbn and falls at 1.22 times vbn (a switch shorts part of the divider once
bias-good is up). At full current that is 0.24 to 0.27 V across the source on
the way up and 0.22 to 0.24 V on the way down. At a partial current vbn is
lower, and so is the detector's threshold, which is why the second check is
needed: the current flag compares a 1:1 copy of IBIAS with the current that a
PMOS threshold drives through an rppd resistor, about 110 kohm, which must be
exceeded before bias-good can rise and is switched off once it has.

Three attempts, each with the bias mirror alone at the five corners and the
start-up bench:

- The divider at 1.29 times vbn with the old flag released at 0.87 V at
  fast_hot with 1.6 uA flowing.
- A flag with a 118 kohm rhigh reference and the divider at 1.27 and 1.22
  times vbn started at every corner with no missed pulse, but slow_cold
  reached 90% only at 10.03 us. Bias-good rose there at 1.42 V, which the
  passive output (1.475 V at slow_cold and 1.497 V at slow_hot after 15 us,
  with IBIAS off) reaches only after 8 us. Two faults of the flag turned up on
  the way. Its sense's sink was gated by its own input, so the flag's current
  grew with VDDC (2.6 uA at 1.0 V, 8.3 uA at 3.3 V, typical); it is now gated
  by vbn. And the ramp coupled the flag's node up while no current flowed, so
  bias-good rose briefly at 0.44 to 0.73 V; a 37 fF MIM capacitor holds the
  node down.
- The divider at 1.24 times vbn with the rhigh reference rose at about 1.0 V
  at the fast corners, where the flag let 3 to 4 uA through (rhigh spreads
  25% over the corners). With rppd (10%) the flag needs 5.9 to 7.9 uA over
  the five corners, nearly flat from 1.2 to 3.3 V of VDDC, and the divider was
  halved to 0.9 Mohm to cut its lag. Taken.

On a 100 us ramp (``signoff sim`` of ``benches/bias_good.sp``) bias-good rises
at 1.303, 1.373, 1.231, 1.372 and 1.236 V (typical, slow_cold, fast_hot,
slow_hot, fast_cold) and falls 20.6 to 25.7 mV lower, with IBIAS at 100% at
each rise and at least 99.8% at each fall, for either source. Over 30
mismatch samples at typical (outside CI) the headroom at the rise has a sigma
of 3 mV. On the 20 us ramp the room detector's lag moves the rise up by about
10 mV and the fall down by as much.

The bias line stands at 1.11 V at both slow corners, so a source that needs
0.2 V can be whole only above 1.31 V, which the passive output reaches at
about 5.8 us at slow_cold. Bias-good rises at 1.37 V there at about 7.2 us,
and the control then needs 2.2 us to 90%, so slow_cold's start-up lies within
a microsecond of its 10 us limit with this bias line. In the whole CI run of
commit 3e88fd7 start-up reached 90% at 7.82, 9.41 and 6.93 us (typical,
slow_cold, fast_hot), at 8.89 and 6.97 us at the crossings (slow_hot,
fast_cold) and at 9.44 us at slow_cold with a source whose current falls
linearly below 0.2 V, with no missed pulse and no overlap of the gates.

The steady bench's bias-line precharge
--------------------------------------

The steady bench set vbn to 0.9 V at its start, so that both channels would
fire from the first cycle. The charge of the bias line sits on its MIM
capacitor's inner node, behind the kit's 55 mohm, which started at 0 V, so vbn
fell to 0.18 V in the first step and built up over about 100 ns. The old
bias-good released at once with a partial bias, and channel P missed its
first pulse at 48 ns. The new one waits for the bias, and the model bench's
steady record at typical then missed the 5 mV settling acceptance (5.6 mV
still to go). The bench now sets the inner node and the IBIAS pin to 1.05 V as
well, bias-good rises within 20 ns and both channels fire from the first
cycle.

With that start, two of the 42 steady records of a whole CI run (committed
as a trial, not landed) still missed the acceptance: mismatch sample 12 at
3.3 V (-5.6 mV) and fast_cold at the crossings (-6.9 mV). Over the 16 samples
at 3.3 V the error had moved from a mean of +0.5 mV (the old circuit and
start) to -1.5 mV. The error comes from the first correction: three cycles
from the start, the output's slope is the start's own transient, and the step
that cancels it carried the start into every later correction. Three other
changes of the last correction were tried on eight records and not taken:
stepping to the output extrapolated from its slope (-10 to +9 mV), taking the
load capacitor's energy out of both powers at every step (up to +34 mV), and
only at the last step (-6.0 to +4.9 mV); a VCR guess of 0.897 at the start
gave -5.6 mV at typical. The first correction now leaves the slope alone, and
all 42 records land within -3.4 and +1.3 mV (``signoff sim`` of every steady
run of both configurations).

CPU time of six start-up runs
-----------------------------

The new rows add three start-up runs, which cost about seven steady runs each
at a 0.25 ns step. Run two at a time beside six others on one machine,
typical and slow_cold took 26.6 CPU minutes at 0.25 ns with KLU, 23.8 at
0.3 ns, 22.4 at 0.35 ns and 23.7 at 0.4 ns with trtol 7 (44,000 time points
against 61,000, no longer bound by the step). KLU alone saved 7% at typical
(9.9 against 10.6 CPU minutes). At 0.35 ns t90 moved by 0.6 ns at slow_cold and
not at all at typical, and the final output by 0.6 mV, against 0.25 ns. A
0.5 ns step had stopped with "timestep too small" at 13.5 us. The start-up
bench now runs at 0.35 ns with KLU.

The whole CI run of commit 3e88fd7 took 158.5 CPU minutes (user 157.8, system
0.7) against a steady run of 126.1 CPU seconds in its model bench: 75 steady
runs. By the runs' own times the six start-up runs took about 27 of them, the
40 steady runs of the rows about 36 and the loop bench's five runs 4. The
trial run before the first correction changed, with the old circuit's
mismatch samples running four at a time beside it for its last minutes, came
to about 81.
