Design review
=============

The plan was reviewed twice before and during the first transistor design. Both
reviews worked concrete cases through the plan by hand (headroom, ranges, timing
at the worst corner, simulation cost) and reported only faults that could be
shown with a failing case. The table keeps each case, what was changed, and the
run or test that now covers it. Status is as of the first whole-circuit
transistor run (runs named in the last column are the ``signoff`` runs of
``signoff/cumulus.toml`` unless stated).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 1
     - With the tank capacitor across the terminals, the conduction window at
       2.2 V and 2 kohm is about 8 to 10 ns, not 14 ns. An on-time that grows at
       low VDDC runs past the current zero and gives 7 to 9% reverse charge.
     - fails reverse_2v2
     - One default on-time of about 6 to 7.5 ns with no VDDC dependence. The
       delay cell is starved from the bias mirror alone and senses its ramp
       with an NMOS threshold. The gate must fall between the current peak
       plus 0.5 ns and the current zero minus 1 ns.
     - steady at both points: window_ns, off_margin_ns, reverse_pct. Window 8.5 ns at 3.3 V and 9.0 ns at 2.2 V at typical (switch current); reverse charge at most 3.2% over the corners (slow_cold, 2.2 V, 2.7% of it late). The on-time at 3'b100 was lengthened to about 8.5 ns of gate pulse; see the design notes.
   * - 2
     - The falling terminal slews at the full differential rate (about
       0.12 V/ns at 3.3 V), so an offset of 0.15 to 0.25 V buys only 1.2 to
       2.4 ns against a 4 to 6 ns delay, and the switch closes late.
     - costs PCE and VCR margin
     - The offset is budgeted as a time lead at each amplitude, and the
       trip-to-gate delay over VDDC from 1.9 to 3.0 V.
     - steady: close_ns. close_ns from -0.28 to +0.12 ns over the corners and both points.
   * - 3
     - Closing early discharges the output through both devices (about
       S dt^2 / 2R, 3 to 4.5% of the forward charge for 1 ns early), and no
       offset keeps every corner within 1 ns.
     - fails reverse_3v3 if tuned to the old target
     - One-sided target: close 0 to 1 ns after the crossing at fast_hot,
       3.3 V, later elsewhere. reverse_pct is split into an early and a late
       part.
     - steady: reverse_early_pct, reverse_late_pct, close_ns. close_ns is at most 0.28 ns early (typical, 2.2 V), and the early part of reverse_pct is at most 0.76%.
   * - 4
     - With 5 and 6 ohm switches the output at 3.3 V and 1 kohm reaches 3.04
       to 3.13 V, above the 3.0 V output limit, and the old vmax figure read the
       wrong voltage.
     - breaks the output range
     - The NMOS plus PMOS path is sized for about 21 ohm. vout_max is a locked
       row. vds_max_v and vgd_max_v are printed.
     - steady at 3.3 V: vout_v (row vout_max), vds_max_v, vgd_max_v. vout_max met, at most 2.965 V (slow_cold). vgd_max_v reaches 3.31 V and vds_max_v 3.18 V, above the model card's 3.0 V, as the plan expected.
   * - 5
     - One EMF correction after 15 cycles does not converge, because the output
       settles over 20 to 40 cycles. Rows were judged at the wrong amplitude.
     - every steady row at the wrong point
     - First EMF from the loaded tank, then correction passes that carry the
       tank state, precharge VOUT from the last VCR and run with a quarter of
       the load capacitor. The measurement fails a record whose amplitude is
       more than 1% off or whose output drifts by more than 0.5%.
     - pytest (test_off_amplitude_fails, test_drifting_output_fails), steady
       started 0.7 and 1.3 times off. Both pytest cases pass. Started 0.7 and 1.3 times off at typical, 3.3 V, the record's amplitude came out 3.316 V and 3.296 V, with 7.7 and -2.5 mV of drift (design notes).
   * - 6
     - A latch that powers up set holds a switch on while the bias is off, and
       VOUT settles below what the bias needs.
     - fails startup
     - Bias-good from a mirrored copy of IBIAS holds every latch reset and so
       every driver low. The latch is reset-dominant.
     - start-up run with the pulse latch forced set and VOUT from 0.9 V.
       Run once at typical, outside CI: the gates rose to 0.56 V for 5 ns and bias-good then held them low; the run ended at 2.04 V with no missed pulse. Not yet run at the other corners.
   * - 7
     - A channel that never fires passes every 2.2 V row, because the other
       side alone gives VCR 0.87 to 0.93 and the dead switch's reverse charge is
       0/0.
     - false pass at 2.2 V
     - Locked row function_2v2. A switch with almost no forward charge is
       reported as 100% reverse charge with its missed pulses.
     - row function_2v2; pytest test_dead_switch; the planted fault
       ``tests/faults/dead_channel.patch``. function_2v2 met at every corner; the dead-switch test passes; the planted fault is caught by function_typical.
   * - 8
     - A start-up run with its own steady pass costs about 5.5 steady runs and
       queued behind the steady rows, so CI would take about 43 minutes on 8
       cores.
     - misses the 30-minute aim
     - Start-up is one 15 us run that takes its final value from its own last
       ten cycles. Limits are by cycle count. Long rows are listed first.
     - CI time on 8 cores. Not met: a whole .ci/run on a fresh clone took 50 minutes on 8 cores (cumulus.toml 44 minutes, of which 40 in its benches and 4 in the planted fault; crossings.toml 5 minutes), within the 120-minute limit but over the 30-minute aim. Steady runs take about 6 minutes each alone and 10 to 13 under full load; the bench limits are 30 minutes for steady and 40 for startup.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 9
     - At 2.2 V, 2 kohm, slow_cold from 0 V, passive charging levels off near
       1.4 V. A control that stays inactive there, or fires late pulses, holds
       VOUT near 1.4 V, and t90 is then measured against that crippled final
       value.
     - false pass of startup
     - The control must run from the passive level (about 1.3 V VDDC). The
       start-up bench also prints vfinal_v and missed_pulses, and two rows of
       the project's own hold them: startup_final (at least 1.76 V, the
       output that VCR 0.80 implies) and startup_function (no missed pulse in
       the last ten cycles).
     - rows startup_final, startup_function. The case held. The first comparator did not work below about 1.6 V VDDC; it now fires from 1.3 V. At slow_cold the run still stalls at 1.299 V with 21 missed or extra pulses, now caused by re-arming after an early opening, and both rows are pending.
   * - 10
     - One fixed path resistance cannot hold VCR 0.88 at slow_hot and VOUT
       3.0 V at fast_cold: the spread of the path resistance is about 2:1.
     - fast chip at -20 C exceeds the output limit
     - Not built yet: size the path for slow_hot and add an output limiter that
       shortens the on-time near 3.0 V. The crossing corners slow_hot and
       fast_cold are run by ``signoff/crossings.toml``.
     - signoff/crossings.toml rows. The case held: VCR 0.860 at slow_hot and VOUT 3.025 V at fast_cold. Both rows are pending, with the limiter.
   * - 11
     - The extracted-channel rows would run with ideal wires between the
       channel's cells if the layout keys went to the leaf cells, while the
       comparator-to-latch wire alone can add about 0.75 ns.
     - rows pass while the drawn channel misses them
     - The channel is to be drawn as one layout, and the layout key goes to
       channel, not to its leaf cells. Until then the channel's long wires carry
       estimated cparasitic loads in ``spice/channel.sp``.
     - listed in signoff/pending (channel_layout). Not built yet; listed.
   * - 12
     - One latch cannot hold both the pulse and the re-arm state, and no cell
       senses re-arm, so the switch either fires twice or never.
     - switch fires twice or never
     - A second latch per channel (the arm latch) drives the comparator's
       enable and gates the pulse latch's set input. The cell rearm_sense sets
       it when the terminal is back above about 1 V, and the delay output resets
       it.
     - rows function, function_2v2. Built as described; function, function_2v2 and function_typical met at every corner.
   * - 13
     - Mismatch is judged only at 3.3 V, where an offset error moves closing by
       the least. At 2.2 V the same 28 mV moves it three times as far.
     - sample above 8% passes
     - A second mismatch row of the project's own, reverse_mismatch_2v2, with
       the same 8% limit and 16 samples at 2.2 V and 2 kohm.
     - row reverse_mismatch_2v2. Met: worst sample 1.89% (3.3 V row: 0.60%).
