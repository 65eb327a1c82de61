Design notes
============

Each entry is a design failure met on the way, with its cause and the fix. The
runs named here are ``signoff sim`` runs of ``signoff/cumulus.toml`` on the
schematic (transistors with estimated wire loads) unless stated.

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
