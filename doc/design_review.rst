Design review
=============

The plan was reviewed twice before and during the first transistor design. Both
reviews worked concrete cases through the plan by hand (headroom, ranges, timing
at the worst corner, simulation cost) and reported only faults that could be
shown with a failing case. The table keeps each case, what was changed, and the
run or test that now covers it. The first cut of the circuit was reviewed in
turn, and the plan's revision after it once more, and their findings follow in
two more tables, then the drawn channel's, the review of the drawn
channel's results, the reviews of the regulation plan and of the model and
datasheet, and last a start-up fault found with the bias source that the
README names. Statuses are as of
the whole CI run named in the README, with both channels on the extracted
netlist of the drawn channel, unless a row names another run.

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
     - steady at both points: open_current_pct and reverse_pct (window_ns and off_margin_ns until finding 29). Window 8.6 to 10.3 ns over the corners, the crossings and both points, and reverse charge at most 2.28% in the worst cycle (slow_cold, 2.2 V), on the extracted channel in the CI run of commit b896209. The on-time now tracks the corners (findings 17 and 21).
   * - 2
     - The falling terminal slews at the full differential rate (about
       0.12 V/ns at 3.3 V), so an offset of 0.15 to 0.25 V buys only 1.2 to
       2.4 ns against a 4 to 6 ns delay, and the switch closes late.
     - costs PCE and VCR margin
     - The offset is budgeted as a time lead at each amplitude, and the
       trip-to-gate delay over VDDC from 1.9 to 3.0 V.
     - steady: close_ns. close_ns from -0.37 to +0.42 ns over the corners and both points.
   * - 3
     - Closing early discharges the output through both devices (about
       S dt^2 / 2R, 3 to 4.5% of the forward charge for 1 ns early), and no
       offset keeps every corner within 1 ns.
     - fails reverse_3v3 if tuned to the old target
     - One-sided target: close 0 to 1 ns after the crossing at fast_hot,
       3.3 V, later elsewhere. reverse_pct is split into an early and a late
       part.
     - steady: reverse_early_pct, reverse_late_pct, close_ns. close_ns is at most 0.37 ns early (fast_hot, 2.2 V), and the early part of the worst cycle is at most 1.14%.
   * - 4
     - With 5 and 6 ohm switches the output at 3.3 V and 1 kohm reaches 3.04
       to 3.13 V, above the 3.0 V output limit, and the old vmax figure read the
       wrong voltage.
     - breaks the output range
     - The NMOS plus PMOS path is sized for about 21 ohm. vout_max is a locked
       row. vds_max_v and vgd_max_v are printed.
     - steady at 3.3 V: vout_v (row vout_max), vds_max_v, vgd_max_v. vout_max met, at most 2.961 V (typical, CI run of commit fe57dcf). The pair's gate-drain reaches 3.30 V and the switch's drain 3.16 V, above the model card's 3.0 V, as the plan expected.
   * - 5
     - One EMF correction after 15 cycles does not converge, because the output
       settles over 20 to 40 cycles. Rows were judged at the wrong amplitude.
     - every steady row at the wrong point
     - First EMF from the loaded tank, then correction passes that carry the
       tank state, precharge VOUT from the last VCR and run with a quarter of
       the load capacitor. The measurement fails a record whose amplitude is
       more than 1% off or whose output drifts by more than 0.5%.
     - pytest (test_off_amplitude_fails, test_drifting_output_fails), steady
       started 0.7 and 1.3 times off. Both pytest cases pass. The passes have since been replaced by one corrected run (design notes), and every steady record of the CI run of commit fe57dcf was within 1% of its amplitude, with at most 4.94 mV still to go (row 22).
   * - 6
     - A latch that powers up set holds a switch on while the bias is off, and
       VOUT settles below what the bias needs.
     - fails startup
     - Bias-good from a mirrored copy of IBIAS holds every latch reset and so
       every driver low. The latch is reset-dominant.
     - start-up run with the pulse latch forced set and VOUT from 0.9 V.
       Run at all three corners outside CI (``make review``). With the lean latches of commit fe57dcf the runs end at 2.003 to 2.009 V with no missed pulse, but the forced-set gates rise to 0.89 V and both stay above 0.4 V together for 14, 28 and 6.7 ns (typical, slow_cold, fast_hot) before the clear acts, longer than the 5.3, 0 and 4.6 ns of the earlier latches. Met as to the failing case; the slower clear is open (design notes). ``make review`` on commit 3e88fd7, with the bias source that the README names: the latched run stops with "timestep too small" at typical (5.97 us) and fast_hot (9.03 us), as it did at typical (9.77 us) on the commit before, and at slow_cold its 12 us run ends before the output has settled (10.4 mV over the last ten cycles), since bias-good now waits for the full bias. Its forced-set gates peak at 0.27 V at slow_cold. Open: the latched deck needs a longer run and a step that holds.
   * - 7
     - A channel that never fires passes every 2.2 V row, because the other
       side alone gives VCR 0.87 to 0.93 and the dead switch's reverse charge is
       0/0.
     - false pass at 2.2 V
     - Locked row function_2v2. A switch with almost no forward charge is
       reported as 100% reverse charge with its missed pulses.
     - row function_2v2; pytest test_dead_switch; the planted fault
       ``tests/faults/dead_channel.patch``. function_2v2 met at every corner; the dead-switch tests pass; the planted fault is caught by function_typical.
   * - 8
     - A start-up run with its own steady pass costs about 5.5 steady runs and
       queued behind the steady rows, so CI would take about 43 minutes on 8
       cores.
     - misses the 30-minute aim
     - Start-up is one 15 us run that takes its final value from its own last
       ten cycles. Limits are by cycle count. Long rows are listed first.
     - CI time. Met: the whole .ci/run of commit fe57dcf on a fresh clone took 135.1 CPU minutes (user plus system) and 20.9 minutes on 8 cores, against the 150 CPU minutes that keep a 2-core machine inside CI's 120 minutes. The two runs before it, of the same simulations with the earlier latches and tolerances (commits d294dd7 and b4af52e), took 199.1 and 222.4 CPU minutes, so the figure varies by about a tenth from run to run. The saving came from the time-step control's charge floor (chgtol 1e-12 with reltol 1e-4 and ngspice's default trtol), the start-up run's tolerance (reltol 1e-3 at a 0.2 ns step) and leaner latches (213 transistors, 237 before); design notes, CI over its CPU budget. The steady bench is one corrected run of 23 cycles (56 in the first cut). With the drawn channel the whole run of commit b896209 took 136.3 CPU minutes (row 28).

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
     - rows startup_final, startup_function. The case held in the first cut (a stall at 1.299 V at slow_cold). Both rows are now met at the five corners with the bias source that the README names, the final output at least 1.961 V (finding 14).
   * - 10
     - One fixed path resistance cannot hold VCR 0.88 at slow_hot and VOUT
       3.0 V at fast_cold: the spread of the path resistance is about 2:1.
     - fast chip at -20 C exceeds the output limit
     - Not built yet: size the path for slow_hot and add an output limiter that
       shortens the on-time near 3.0 V. The crossing corners slow_hot and
       fast_cold are run by ``signoff/crossings.toml``.
     - signoff/crossings.toml rows. The case holds on the extracted channel: VCR 0.875 at slow_hot and VOUT 3.013 V at fast_cold. Both rows are pending, with the output regulator.
   * - 11
     - The extracted-channel rows would run with ideal wires between the
       channel's cells if the layout keys went to the leaf cells, while the
       comparator-to-latch wire alone can add about 0.75 ns.
     - rows pass while the drawn channel misses them
     - The channel is to be drawn as one layout, and the layout key goes to
       channel, not to its leaf cells. Until then the channel's long wires carry
       estimated cparasitic loads in ``spice/channel.sp``.
     - signoff/channel.toml (DRC, LVS, the channel's bench); cumulus.toml and
       crossings.toml give channel its layout key. Built: every whole-circuit
       row runs on the extraction.
   * - 12
     - One latch cannot hold both the pulse and the re-arm state, and no cell
       senses re-arm, so the switch either fires twice or never.
     - switch fires twice or never
     - A second latch per channel (the arm latch) drives the comparator's
       enable and gates the pulse latch's set input. The cell rearm_sense sets
       it when the terminal is back above about 1 V, and the delay output resets
       it.
     - rows function, function_2v2. Built as described; function, function_2v2 and function_typical met at every corner; the arm latch is now set by the re-arm sense near VDDC (finding 14).
   * - 13
     - Mismatch is judged only at 3.3 V, where an offset error moves closing by
       the least. At 2.2 V the same 28 mV moves it three times as far.
     - sample above 8% passes
     - A second mismatch row of the project's own, reverse_mismatch_2v2, with
       the same 8% limit and 16 samples at 2.2 V and 2 kohm.
     - row reverse_mismatch_2v2. Met: worst sample 1.08% (3.3 V row: 0.42%).

Review of the first transistor cut
----------------------------------

The first cut was read as at a design review: its netlists, benches,
measurement code and the records of its whole sign-off run, with a few runs of
single blocks. Findings continue the numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 14
     - Start-up at slow_cold, 2.2 V, 2 kohm stalls at 1.30 V. rearm_sense
       releases only through a PMOS whose gate cannot fall below a threshold,
       so below about 1.5 V VDDC it stays set; a re-armed comparator fires at
       once because its inner node is left high; both switch gates were high
       together for 128 ns, which shorts VOUT through the PMOS pair.
     - fails startup at slow_cold; a dip of VOUT would lock the same state
     - Re-arm from the channel's own terminal near VDDC, at full swing from
       1.2 V VDDC; the comparator cleared while disabled; an interlock through
       gate_on and other_on; a bias-good that waits for the bias to be whole.
     - rows startup_final, startup_function, startup_both_on, both_on,
       both_on_2v2 at every corner; rearm_sense alone at ss, -20 C and 1.2, 1.5,
       1.8 V (design notes); benches/review dip.sp and latched.sp. Met: the start-up runs end at 1.961 V or more (slow_hot) with no missed pulse, and both gates are never above 0.4 V together in any steady or start-up run.
   * - 15
     - The steady record is accepted with up to 0.5% of drift while the output
       still has several times that to go; vout_v is not scaled to the row's
       amplitude; reverse_pct is a ten-cycle total, so one cycle at 30% among
       nine at 0.3% reads 3.3%.
     - vout_max, VCR and reverse rows can pass a failing die
     - The settled output is the last cycle's mean plus the slope of the cycle
       means times C_L (R_L || 1 kohm), and a record with more than 5 mV still
       to go fails; vout_v is the settled VCR times the row's amplitude;
       reverse_pct is the worst single cycle of either switch.
     - pytest: one bad cycle among nine good in both switches and at two
       places, an exponential approach over 20 noise seeds (2 mV passes, 10 mV
       fails), an amplitude 0.8% off leaves vout_v within 1 mV. All pass.
   * - 16
     - Three fingers are narrower than the kit's 0.30 um: the comparator's MN1
       (0.2 um, the offset's reference), MNA (0.15 um) and rearm_sense's MPR
       (0.15 um).
     - blocks the drawn channel; the offset rests on a model outside its range
     - Legal widths with W/L kept, then the offset re-centred through MN2.
     - the comparator's trip point at typical before and after (design notes:
       0.316 V, 0.374 V with the fingers widened, 0.315 V re-centred, at 3.0 V);
       close_ns at both points. Every sg13_hv finger in xschem/ is now at least
       0.30 um wide.
   * - 17
     - The delay cell at 3'b100 spans 6.46 to 9.34 ns over the corners, a ratio
       of 1.45, so VCR at fast_hot is 0.873 while slow_cold at 2.2 V runs past
       the current zero.
     - fails vcr_3v3 at fast_hot
     - NMOS inversion capacitors in place of MIM, which follow the sensing
       threshold's corner, and a long sensing PMOS.
     - channel_ontime (the gate pulse on the extracted channel, which took
       over from the delay cell's own row ontime) at every corner and at the
       crossings, ontime_floor, vcr_3v3 and reverse_2v2. Met: 9.23 to
       9.76 ns over the corners, a ratio of 1.06; vcr_3v3 0.894 at
       slow_cold; reverse_2v2 2.28% at slow_cold.
   * - 18
     - The switch's gate-drain and the PMOS pair's source-drain voltages are
       not printed.
     - device stress unreported
     - The steady bench prints switch_vds_max_v, switch_vgd_max_v,
       pair_vds_max_v and pair_vgd_max_v.
     - steady figures, in the README. At 3.3 V peak the switch's drain and gate-drain reach 3.16 V, the pair's source-drain 3.16 V and its gate-drain 3.30 V.

Minor findings of this review: the disabled comparator's crowbar current
(fixed with the clearing, 55 uW against 229 uW for the comparator alone); the
switch gates at 0.25 to 0.5 V early in start-up (a 200 kohm pull-down on each
gate); the comparator-to-latch wire load, which stays an estimate until the
channel is drawn. Bias-good's threshold, which scaled with VDDC, now follows
the bias's own headroom.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 19
     - Arming each channel from the other channel's pulse never starts, since
       bias-good releases both arm latches reset.
     - every function row, start-up
     - Re-arm from the channel's own terminal only.
     - start-up and function rows at every corner. Built so; met.
   * - 20
     - Between the control's floor and the passive output, a pulse has no
       working end, so start-up cycles near the passive level.
     - startup, recovery from dips
     - Every control cell works from 1.2 V VDDC at slow_cold; bias-good waits
       for VDDC to stand at 1.24 times vbn (1.37 V rising, 1.35 V falling at
       slow_cold), below the passive output there.
     - benches/delay.sp at 1.2, 1.3, 1.5 and 1.7 V at slow_cold (design
       notes), benches/comparator.sp and rearm.sp at 1.2 V, startup rows,
       bias_good rows. Met: start-up rows at the five corners and with a
       linear bias source at slow_cold.
   * - 21
     - The old gate-fall band with a spread of +-8% cannot hold VCR 0.88 at
       fast_hot; the process part alone is about +-7.6%.
     - vcr_3v3 at fast_hot
     - The on-time set by the rows, with the process and capacitor spread
       cancelled, not only temperature.
     - vcr_3v3, reverse_2v2, ontime. Met.
   * - 22
     - Fitting the output's time constant within ten cycles is ill-conditioned;
       the same record can pass or fail.
     - spurious fails or passes in every steady row
     - The time constant is never fitted; it comes from C_L and the
       resistances, and the steady bench steps the output to its settled value
       before the record.
     - pytest on synthetic approaches with noise over 20 seeds; settle_mv in
       every steady run. Met: in the CI run of commit b896209 every steady record was accepted, with at most 3.2 mV still to go. The bench now starts the bias line near its value. With the channel drawn in fewer fingers (commit fdc1e67) two records had 5.1 and 10.2 mV to go, so the corrections' last few millivolts are still open (design notes).
   * - 23
     - The channel's ports leave no way to cross-wire the interlock, so it would
       sit outside the drawn channel.
     - function and start-up on the extracted channel
     - gate_on (out) and other_on (in) on the channel, cross-wired in
       cumulus_rectifier, in the README's table.
     - both_on rows; the channel's pins in the README. Built.

The drawn channel
-----------------

The first extraction of the drawn channel was worked through as the plan was:
each case below came from a failing run on the extracted netlist, and the
statuses are from the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 24
     - The coil terminal's sense track ran beside the pulse latch's qb for most
       of the strip (19 fF between them), and qb ran the strip's length to the
       driver (53 fF). The switch closed 1 ns late and opened late, with 8.9%
       reverse charge at typical, 3.3 V.
     - reverse_3v3 at every corner
     - The ac track is the lowest track with a gnd track beside it over its
       length; driver and interlock sit next to the pulse latch; each net
       takes the free track nearest its own row.
     - reverse and PCE rows on the extracted channel, channel_close. Met:
       0.92% at worst at 3.3 V.
   * - 25
     - The ramp's wire (24 fF against a 5 fF estimate) and the latch's qb
       wire lengthened the gate pulse by 3 ns, and at slow_cold, 2.2 V the
       switch stayed on 3 ns past the current zero (21.6% reverse charge).
     - reverse_2v2 at slow_cold
     - Latch PMOS and reset NMOS widened, the ramp capacitor unit cut from
       2.22 to 1.75 um long.
     - channel_ontime at every corner and at the crossings, reverse_2v2.
       Met: 2.28% at worst at 2.2 V.
   * - 26
     - The delay cell ended its reset as soon as the pulse latch's q fell, so
       the set stack saw the comparator's output, the enable and rb all high
       again: on the schematic at slow_cold, 2.2 V the reset ended 0.02 ns
       before the comparator's output fell. Only the slow rise of qb kept the
       latch from setting twice.
     - function rows, a double pulse
     - The delay cell's NAND pulls its output up from the pulse latch weakly
       (0.5 um), so the reset holds until the enable has fallen, 2.3 ns
       before its end at slow_cold, 2.2 V.
     - function rows at every corner and over mismatch, channel_pulses. Met.
   * - 27
     - The capacitance-only extraction leaves out the switch path's straps
       and vias, which must stay under 0.5 ohm.
     - PCE at every corner, unseen
     - Stripes on Metal2 to Metal4 over the fingers, plates on Metal2 to
       Metal5 and TopMetal1 strips at the edges; the resistance is solved
       from the drawing by ``make straps``.
     - Not a CI row. 0.370 ohm at the kit's typical values, 0.627 ohm at
       its high-end values, over the budget there (design notes).
   * - 28
     - Each drawn finger is simulated as its own transistor, so the extracted
       channel costs more than its schematic: with the switch as 16 fingers
       and a 0.2 ns maximum step, the whole CI run of commit a3cb2b8 took
       165.8 CPU minutes against the 150 budgeted.
     - CI over its CPU budget
     - The switch as 16 fingers of 10 um instead of 32 of 5 um, and the
       start-up and steady benches at a 0.25 ns maximum step (accuracy in the
       design notes).
     - Met in the last run, at the margin: the whole CI run of commit
       cac9c4a took 140.8 CPU minutes. The same simulations took 98.8 in the
       run of commit 777364c and 154.2 in that of adb2c27, because the
       machine's speed moved every run by up to 1.6 times (design notes).

Results of the drawn channel
----------------------------

The results of the drawn channel were reviewed against what the model and
the datasheet will need from them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 29
     - window_ns and off_margin_ns were taken from the switch's own current,
       which the opening cuts off. At typical, 3.3 V and 1 kohm the switch
       opened with about half of its 17 mA peak still flowing while
       off_margin_ns read +0.31 ns, and at slow_cold, 2.2 V it opened after
       the current had reversed.
     - model and datasheet figures mean something else
     - open_current_pct replaces both: the switch current at the gate's fall
       through VDDC/2 as a share of that cycle's peak, negative once
       reversed, worst and best over the measured cycles. The model gives the
       same figure.
     - pytest (a half sine cut at half its peak gives 50%, one cut past its
       zero a negative share, extremes in either order); every steady run
       prints it. Built: 34.2% at typical, 3.3 V, 29.5% at worst over the
       corners, and -0.24% at slow_cold, 2.2 V, where the switch opens just
       after the current has reversed (CI run of commit 777364c). The model
       gives 20.1% at typical, because it opens the switch later (design
       notes).
   * - 30
     - The on-time and the built-in offset are fixed, while the conduction
       window shrinks and the terminal falls more slowly near zero as the
       load gets lighter. Between and beyond the specification's two load
       points, reverse charge rises steeply and the closing runs earlier.
     - outside the specification's rows, inside an implant's use (light
       loads while the sensor sleeps)
     - The datasheet states the load range over which each row holds, from
       transistor points at several loads and corners and the model between
       them. An on-time that follows the current zero is planned after the
       specification is built.
     - ``make sweep`` on the extracted channel, 1 to 10 kohm at 2.2, 2.75 and
       3.3 V at every corner. Confirmed: reverse charge stays within 5% up to
       2 kohm at both amplitudes and reaches 6.2 to 9.1% at 3 kohm and 32 to
       41% at 10 kohm (3.3 V), and the closing moves from -0.14 to -0.85 ns
       at typical. Stated in the datasheet, not fixed.
   * - 31
     - The output is not regulated, so at 3.3 V any load lighter than the
       row's pushes VOUT above the 3.0 V ceiling of the output range and of
       the model card's device limits.
     - output range and device stress at light load
     - Output regulation after the specification (output_regulator on the
       pending list). Until then the datasheet states it plainly.
     - ``make sweep``. Confirmed: at 3.3 V, 1.5 kohm already gives 3.03 to
       3.04 V and 10 kohm 3.18 V, with the open switch's drain at 3.25 V. The
       model puts the edge at 1.27 to 1.35 kohm, and below about 3.1 V peak
       the output stays within 3.0 V at every load. Open, stated in the
       datasheet.
   * - 32
     - The settled-output acceptance sits close to its edge: the forty steady
       records of one whole run had -3.2 to +2.5 mV still to go against
       5 mV, and a drawing with fewer fingers pushed two records out (-5.1
       and -10.2 mV).
     - spurious CI failures, blocks cheaper layouts
     - A steadier last correction, with the acceptance unchanged. Three were
       tried and none narrowed the spread, so the bench is unchanged. The
       spread comes from the solver: at the 0.25 ns step the mismatch
       samples' closing times jitter by up to 0.1 ns from cycle to cycle,
       and a 0.125 ns step removes it at twice the cost (design notes).
     - settle_mv in every steady run. Open: in the CI run of commit 777364c
       the forty records had -3.20 to +2.50 mV to go, unchanged.
   * - 33
     - A steady run at fast_cold, 3.3 V and a light load stopped with
       "timestep too small" on the coil's node, so a sweep over load would
       have gaps where the circuit is most stressed.
     - sweeps and datasheet incomplete, a gap read as a pass
     - Each sweep point that stops becomes a row with its error, and the
       bench's step control is made to carry through without loosening the
       tolerances that the rows use.
     - ``make sweep`` and pytest (a stopped run is a row with its error, a
       rerun never takes a coarser step). Built: in the sweep the run at
       fast_cold, 3.3 V, 5 kohm stopped at 418 ns on the coil's node; a
       higher iteration limit and a shunt on every node did not move the
       stop, and a rerun at a 0.2 ns maximum step with every tolerance
       unchanged carried through (PCE 74.3%, reverse charge 21.1%). Its row
       keeps the first stop beside the rerun's figures. Closed for the
       sweeps; the CI benches keep their step, since none of their runs has
       stopped.

Review of the regulation plan
-----------------------------

The plan for the step after the specification (an on-time limiter against a
bandgap reference, a shunt clamp and a wider power path) went to one reviewer
as a draft (findings 34 to 38) and, revised with the model's figures, to one
more (findings 39 to 43). Statuses are from the regulation's first blocks: the
bandgap, the limiter and the delay cell's vlim input are built and judged on
their own benches, and the limiter is not yet wired into the macro.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 34
     - A path 27% wider at the same on-time moves the current zero earlier
       and speeds the reversed current, where the switch already opens late
       at 2.2 V, 2 kohm, slow_cold: reverse charge about 4.9%, up to 7 to 9%
       with the heavier gate.
     - binding reverse row at slow_cold, 2.2 V
     - Size the path and the on-time together, scale the driver with the
       gate, and keep reverse charge at 2.2 V, slow_cold as an acceptance
       figure of the resize.
     - reverse_2v2 at every corner. Open: the resize is the step after the
       limiter.
   * - 35
     - A proportional limiter reaches a loop gain below 1 at the output pole
       (the rectifier's output resistance is only 73 to 85 ohm), and leaves
       VOUT near 3.08 V at 5 kohm.
     - vout_light, fast_cold at 1 kohm
     - Integral action with a zero, the ripple filter at 1 to 2 MHz, and
       anti-windup while VOUT is below the set point.
     - Built in vout_limiter: a transconductor into 1.5 Mohm and 2 pF (zero
       near 53 kHz), the sensed output filtered at about 1.6 MHz, the
       integrator held at its no-limit end below the set point and while
       refgood or REG_EN is low (limiter_rest, limiter_windup_*). The loop
       bench takes the delay cell's gain from its own transients, 4.5 to
       4.8 ns/V at the onset and 30 to 34 ns/V in the collapse at the deepest
       point, and gives at least 50 degrees of margin at both points at every
       corner (loop_margin, loop_margin_deep), with a quiet closed loop after
       a kick (loop_quiet). The deepest point is a secant over the collapse,
       which the limiter's 18 mV of precharge ripple sweeps, so a real loop
       there may dither between long and collapsed pulses; no whole-circuit
       run at 10 kohm has been made with the limiter.
   * - 36
     - A load step at fixed EMF lets the tank amplitude rise to about 4.6 V,
       where no on-time can hold 3.0 V.
     - output and device voltage at fixed coupling
     - The step bench holds the amplitude; a shunt clamp takes the fixed
       coupling case.
     - Open: vout_clamp on the pending list.
   * - 37
     - The set-point budget did not close, and a 1:8 core multiplies its
       pair's offset by about 8.5.
     - VCR at 3.3 V where the limiter acts, vout_max on the mirror-image die
     - A set point of about 2.955 V within 1.2% for corners and mismatch
       together, the reference's corner share 0.6%, a row over the mismatch
       samples.
     - vref_spread: within 0.16% of typical at all five corners. The
       limiter's own set point with an ideal reference within the
       limiter_setpoint row at every corner. Open: the reference's mismatch,
       0.35% (sigma over 64 samples, from 0.67% in its first cut) against
       about 0.3%, and regulated_mismatch, which needs the limiter in the
       macro (design notes, "Bandgap: mismatch and refgood").
   * - 38
     - The new rows would cost 30 to 33 CPU minutes and overrun the budget.
     - CI over its CPU budget
     - Light load at typical and fast_cold only, one step run at typical, the
       rest as make targets; each new bench timed.
     - The block benches added here cost seconds a corner (README, CPU).
       Open for the whole-circuit rows, not yet built.
   * - 39
     - The steady bench cannot settle a regulated output: it starts the
       reference and the integrator at 0 V, the closed loop settles in 0.8 to
       1.6 us, and a regulated rectifier is a constant-power load.
     - every steady row at 3.3 V once the limiter acts
     - Start the reference and the integrator at their operating values,
       correct the EMF for a constant-power load, take the closed loop's
       time constant in the settle check.
     - Open, and worse than found: under uic the bandgap's start from its
       transistors' inner nodes lasted over 1.5 us, and an operating-point
       start failed at fast_cold (design notes, "The reference in a
       whole-circuit start"). The limiter is not wired in until this holds.
   * - 40
     - A limit current added to the ramp gives an on-time gain that varies
       some 180 times over load.
     - loop_margin, regulation_step, clamp_step
     - Move the ramp's precharge level at a fixed ramp current, clamp vlim
       for the floor, and force the floor within a cycle by an overvoltage
       comparator.
     - Built: the delay cell's precharge follows vlim, 4.5 to 4.8 ns/V within
       0.6% of a line down to 2.5 ns in the cell (delay_vlim_linearity); the
       overvoltage comparator trips at 3.000 V and forces the floor in 46 to
       70 ns (limiter_overvoltage_response). Open: at the switch gate the
       linear range ends near 4 ns and the 5 to 10 kohm loads regulate in
       the collapse below it (design notes).
   * - 41
     - vout_v scales the settled VCR by the row's amplitude, which is wrong
       for a regulated output.
     - vout_max and vcr_3v3 on dice the budget calls good
     - Land regulated records within 0.2% of the amplitude, or report the
       settled output as measured where the limiter acts.
     - Open, with the limiter in the macro.
   * - 42
     - A 5% reverse-charge limit at light load cannot hold once the output
       is regulated.
     - vout_light at typical and fast_cold
     - The light-load rows judge the output and the pulses only.
     - Taken into the planned rows (regulation_rows on the pending list).
   * - 43
     - The new rows and the new blocks' transistors would take a whole run
       to about 100 steady runs.
     - CI past 120 minutes on a slow 2-core machine
     - loop_margin as an AC analysis, the 10 kohm figure from the step run,
       the rest as make targets, a whole-circuit run timed before landing.
     - loop_margin is an AC analysis of the limiter and delay cell with the
       averaged rectifier, seconds a corner. Open for the whole-circuit rows.

Review of the model and datasheet
---------------------------------

The landed model, its bench and the datasheet (commit 7350399) were read as at
a design review, with runs of the model bench at all five corners and
transistor points off the sweep grid. The model's PCE holds within 0.44 points
at every corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 44
     - The model closes 0.2 to 0.35 ns and opens about 0.35 ns later than the
       transistors, and its reverse charge is 2 to 4 times lower.
     - wrong on-time gain and timing targets for the next steps
     - Closing and opening within 0.15 ns and open_current_pct within 5
       points at the model bench's point, or the cause explained.
     - Open, for the model's work after the clamp.
   * - 45
     - The CPU budget counted in minutes cannot be checked across machines
       whose speed differs up to three times.
     - CI over its time on a slow machine
     - Count a whole run in steady runs at typical, 3.3 V, 1 kohm on the same
       machine, at most 85.
     - Adopted: the README records both figures of the last whole run.
   * - 46
     - The datasheet's reverse-charge agreement in points hides a model
       figure half the transistors' or less.
     - a user trusts a curve low by 2 to 4 times
     - State the agreement as a ratio as well, with the transistor points
       beside the model line.
     - Open, for the datasheet's work after the clamp.

Start-up with the documented bias source
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 47
     - With a source that needs 0.2 V, bias-good rose at 0.61 to 0.85 V and
       start-up stalled near 1.0 V.
     - fails startup
     - Bias-good needs 6 to 8 uA and 1.24 times vbn.
     - startup rows at five corners, startup_linear, bias_good rows. Met.
