Design notes
============

Each entry is a design failure met on the way, with its cause and the fix, or
the reason it is still open. Every figure here is from the schematic
(transistors with estimated wire loads). Figures given at a corner other than
typical come from the whole ``signoff run signoff/cumulus.toml`` of CI; the
others from ``signoff sim`` of the steady bench at typical, or from decks run
once outside CI where stated.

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

Start-up stalls at slow_cold (open)
-----------------------------------

The start-up run at slow_cold (ss, -20 C), 2.2 V and 2 kohm ends at 1.299 V
with 21 missed or extra pulses in its last ten cycles, so the rows
startup_final and startup_function fail there. Its t90 of 4.06 us is measured
against that stalled output, which is the false pass that the second review
described and that the two rows were added to catch. A 0.6 us run at slow_cold
with VOUT started at 1.3 V shows why. The control does fire at that supply, but
the comparator, latch and driver are slow at 1.3 V and the pulse ends while the
switch still carries current. The tank capacitor then lifts the terminal to
about 0.8 V, above the re-arm threshold (about half of VDDC), the arm latch is
set again, and the switch fires a second time in the same half cycle. The
output falls towards the passive level instead of rising. The steady runs at
slow_cold start precharged near 2 V and are not affected.

A fix is not built yet. The re-arm threshold should sit close to VDDC (the
idle terminal is clamped at VOUT by the PMOS pair), or re-arm should also wait
for the other switch's pulse, so that a bounce after an early opening cannot
arm the comparator again.

VCR at fast_hot (open)
----------------------

At fast_hot (ff, 85 C), 3.3 V and 1 kohm the steady run gives VCR 0.873 against
the 0.88 limit. The on-time at 3'b100 is about 11% shorter at ff and 85 C than at
typical, and the conduction window (7.3 ns of switch current) shows the switch
opening well before the current zero, so the rest of the half cycle runs through
the tank capacitor. A longer default on-time would cost reverse charge at
slow_cold, 2.2 V, where the late part is already 2.7% of the forward charge. An
on-time that tracks the conduction window, or a smaller spread of the delay
cell over process and temperature, is needed; neither is built yet.
