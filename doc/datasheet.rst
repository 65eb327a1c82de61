cumulus-rectifier datasheet
===========================

cumulus-rectifier is a 13.56 MHz active full-wave rectifier hard macro in IHP
SG13G2. It sits between the receive coil of a wirelessly powered implant and
the chip's storage capacitor, and turns 2.2 to 3.3 V peak of coil voltage into
a 1.7 to 3.0 V supply. At 3.3 V peak into 1 kohm it delivers about 8.8 mW at a
power conversion efficiency (PCE) of 86%, from -20 to 85 C. Every device is
sg13_hv, and the control draws its supply from the output it makes.

Its two NMOS switches are fired by common-gate comparators whose input pair is
deliberately mismatched. The built-in offset trips each comparator about 0.3 V
before its coil terminal reaches ground, which is early enough to cancel the
comparator, latch and driver delay, so the switch closes at the terminal's
zero crossing rather than a few nanoseconds after it.

Every figure below says where it comes from: the extracted channel (both
channel instances on the netlist that the sign-off command extracts from the
drawn channel, with pmos_pair and bias_mirror on their schematics), the
schematic, or the model. The sign-off figures are from the whole CI run named
in `Electrical characteristics`_, and the curves from ``make sweep`` (see
`Sources`_).

Operation
---------

.. figure:: plots/steady_cycle.png
   :width: 90%

   One steady cycle at 3.3 V peak and 1 kohm, typical, extracted channel
   (``make sweep``, record of the steady run at that point).

In each half cycle one coil terminal falls while the cross-coupled PMOS pair
holds the other at VOUT. When the falling terminal reaches the comparator's
built-in offset (0.32 V at typical), the comparator sets the pulse latch, and
the three-stage driver closes that terminal's NMOS switch about 2.1 ns later,
within 0.3 ns of the zero crossing. The tank then drives current through the
PMOS pair into the output and back through the closed switch. The delay cell
ends the pulse after the on-time (9.5 ns at the default code), which opens the
switch, and disarms the comparator until the terminal is back near VDDC. An
interlock keeps either switch from closing while the other's gate is high.

At 3.3 V and 1 kohm the switch opens while about a third of its 17 mA peak
still flows (open_current_pct 34%). The tank's capacitance then takes that
current and the terminal rises, so the conduction ends a little early, which
costs some output voltage but no reverse charge.

From 0 V the rectifier starts passively through the PMOS pair and the
switches' drain junctions, and a 200 kohm resistor holds each switch gate at
its source. Bias-good holds every latch reset until IBIAS exceeds 6 to 8 uA
and VDDC stands at least 1.24 times the bias line, where a source that needs
0.2 V across it delivers IBIAS in full. That is 1.23 V at ff and 85 C and
1.37 V at ss and -20 C on the schematic (`Electrical characteristics`_), 0.1 V
below the passive output at the slow corners (1.475 V at slow_cold, from a
start-up run on the extracted channel with IBIAS off, outside CI).
Bias-good falls again at 1.22 times the bias line (1.21 to 1.35 V), with the
full current still flowing, so a dip of the output hands the switches back to
passive rectification until the bias is whole again.

.. figure:: plots/startup.png
   :width: 90%

   Start-up from 0 V at 2.2 V peak and 2 kohm, typical, extracted channel,
   IBIAS from a source that stops conducting below 0.2 V (record of the
   start-up run in the whole CI run of commit 3e88fd7). The step near 5.2 us
   is the control taking over from passive rectification, once bias-good
   rises at 1.30 V.

Output regulation
~~~~~~~~~~~~~~~~~

The macro does not regulate its output yet. Every figure in this datasheet is
that of the open-loop rectifier, whose output rises above 3.0 V at 3.3 V peak
for loads lighter than about 1.2 kohm (`Operating conditions`_). The blocks of
the regulation are designed and checked on their own benches: a bandgap
reference, a limiter that compares the divided output with it and shortens
both on-times through a shared line, vlim, and the delay cell's vlim input,
which precharges the ramp to vlim instead of VDDC. In the macro both channels'
vlim is still tied to VDDC, so the on-time is set by the code alone. Their figures are
in the README (Output regulation), and the regulation's ports (REG_EN) and
curves will be added here once the limiter is wired in.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - AC_P, AC_N
     - inout
     - Coil terminals, about -0.2 to 3.3 V in operation, down to -1.0 V
       during start-up
   * - VOUT
     - output
     - Rectified output, to the storage capacitor and the load
   * - VDDC
     - supply
     - Control supply, tied to VOUT outside the macro
   * - GND
     - supply
     - Control ground and substrate
   * - PGND_P, PGND_N
     - supply
     - Sources of the two NMOS switches, tied to GND outside the macro
   * - IBIAS
     - input
     - Bias current, 10 uA sunk into the macro
   * - DLY[2:0]
     - input
     - On-time code, static, tied to VDDC or GND; default 3'b100

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Range
     - Note
   * - Coil amplitude, differential peak
     - 2.2 to 3.3 V
     - 250 nH coil with Q of 12, 551 pF across it, fed from a coupled source
   * - Load
     - 1 to 1.2 kohm at 3.3 V, 1 to 2.4 kohm at 2.2 V
     - where every row holds together (below)
   * - Output capacitor
     - 4.7 nF
     - off chip, 50 mohm ESR
   * - Temperature
     - -20 to 85 C
     -
   * - IBIAS
     - 10 uA
     - the bench feeds it from VOUT through a source that stops conducting
       below 0.2 V across it; bias-good waits until it delivers 10 uA in full
   * - DLY[2:0]
     - 3'b100
     - every figure is taken at this code

The specification fixes two operating points, 3.3 V peak into 1 kohm and
2.2 V peak into 2 kohm. An implant draws what its sensor needs, so the sweeps
measure how far from those points each row still holds. The table gives the
loads at which the transistor points (extracted channel, ``make sweep``) meet
each row at all three corners, the edge between the points, and the edge that
the model puts there.

.. list-table:: Load range over which each row holds
   :header-rows: 1
   :widths: 24 8 24 22 22

   * - Row
     - Peak
     - Met at the transistor points
     - Edge between them
     - Edge, model
   * - PCE at least 75%
     - 3.3 V
     - 1 to 3 kohm (5 kohm: 74.2 to 74.5%)
     - 4.7 to 4.8 kohm
     - 5.1 to 5.3 kohm
   * - PCE at least 75%
     - 2.2 V
     - 1 to 3 kohm (5 kohm: 72.3 to 72.9%)
     - 4.2 to 4.3 kohm
     - 3.9 to 4.1 kohm
   * - VCR at least 0.88
     - 3.3 V
     - 1 to 10 kohm (0.894 at 1 kohm)
     - none, VCR rises with load
     -
   * - VCR at least 0.80
     - 2.2 V
     - 1 to 10 kohm (0.868 at 1 kohm)
     - none, VCR rises with load
     -
   * - Output at most 3.0 V
     - 3.3 V
     - 1 kohm (1.5 kohm: 3.03 to 3.04 V)
     - 1.2 to 1.3 kohm
     - 1.27 to 1.35 kohm
   * - Reverse charge at most 5%
     - 3.3 V
     - 1 to 2 kohm (3 kohm: 6.2 to 8.7%)
     - 2.4 to 2.5 kohm
     - 2.3 to 3.0 kohm
   * - Reverse charge at most 5%
     - 2.2 V
     - 1 to 2 kohm (3 kohm: 3.6 to 9.0%)
     - 2.4 to 3.3 kohm
     - 2.3 to 3.8 kohm
   * - No missed pulse, no overlap of the gates
     - both
     - 1 to 10 kohm
     -
     -

The transistor points are at 1, 1.5, 2, 3, 5 and 10 kohm (3.3 V) and 1, 2, 3,
5 and 10 kohm (2.2 V) at the three corners. Each range covers all three, and
the edges are interpolated between the points on a log scale of load. So
every row holds together from 1 kohm to about 1.2 kohm at 3.3 V peak, and
from 1 to about 2.4 kohm at 2.2 V peak. Below about 3.1 V peak (model) the
output stays within 3.0 V at every load up to 10 kohm. Loads heavier than
1 kohm were not swept. At the crossings the window narrows further: at
fast_cold and 3.3 V the output is already 3.01 V at 1 kohm, and reverse
charge reaches 5% at 1.9 kohm; at slow_hot VCR is 0.875 at 1 kohm.

Outside that range the macro still rectifies, every switch fires once a cycle
and the two gates never overlap, but two things go wrong as the load gets
lighter. First, the output is not regulated, so at 3.3 V peak any load above
about 1.2 kohm lifts VOUT over 3.0 V (3.18 V at 10 kohm), beyond the output
range and the 3.0 V that the model card gives for sg13_hv. Second, the on-time
and the built-in offset are fixed, while the conduction window shrinks and the
terminal falls more slowly near zero as the load gets lighter. The switch then
closes early and opens after its current has reversed, so reverse charge rises
steeply (16 to 21% at 5 kohm and 32 to 41% at 10 kohm, 3.3 V peak), and with
the control's nearly constant 0.5 to 0.6 mW, PCE falls to about 60% at 10
kohm. An on-time that follows the current zero and output regulation are
planned after the specification is built (output_regulator on the pending
list).

Electrical characteristics
--------------------------

The sign-off rows, with their figure at each corner, from the whole CI run of
commit 3e88fd7 (``signoff run`` of every configuration in ``signoff/``). The
start-up runs feed IBIAS through a source that stops conducting below 0.2 V
across it.
Typical is tt at 25 C, slow_cold ss at -20 C with the passives at their
worst-case end, and fast_hot ff at 85 C with the passives at their best-case
end. Whole-circuit rows are on the extracted channel, the block rows on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 12 12 10

   * - Row
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Status
   * - PCE, 3.3 V peak, 1 kohm
     - at least 75%
     - 86.6%
     - 86.4%
     - 86.1%
     - met
   * - VCR, 3.3 V peak, 1 kohm
     - at least 0.88
     - 0.898
     - 0.893
     - 0.895
     - met
   * - VCR, 2.2 V peak, 2 kohm
     - at least 0.80
     - 0.919
     - 0.917
     - 0.917
     - met
   * - Reverse charge, worst cycle, 3.3 V peak, 1 kohm
     - at most 5%
     - 0.79%
     - 0.55%
     - 0.92%
     - met
   * - Reverse charge, worst cycle, 2.2 V peak, 2 kohm
     - at most 5%
     - 1.24%
     - 2.28%
     - 1.75%
     - met
   * - Reverse charge, worst of 16 mismatch samples, 3.3 V, 1 kohm
     - at most 8%
     - 1.03%
     -
     -
     - met
   * - Reverse charge, worst of 16 mismatch samples, 2.2 V, 2 kohm
     - at most 8%
     - 1.64%
     -
     -
     - met
   * - Start-up to 90% of final output, 2.2 V peak, 2 kohm
     - at most 10 us
     - 7.82 us
     - 9.41 us
     - 6.93 us
     - met
   * - The same with a bias source falling linearly below 0.2 V
     - at most 10 us
     -
     - 9.44 us
     -
     - met
   * - Final output of the start-up run
     - at least 1.76 V
     - 2.001 V
     - 1.987 V
     - 1.998 V
     - met
   * - VDDC at bias-good's rise, schematic
     - at most 1.40 V
     - 1.303 V
     - 1.373 V
     - 1.231 V
     - met
   * - IBIAS at bias-good's rise and fall, share of 10 uA, schematic
     - at least 99%
     - 100%, 100%
     - 100%, 100%
     - 100%, 99.8%
     - met
   * - Control power, 3.3 V peak, 1 kohm
     - at most 1.4 mW
     - 0.484 mW
     -
     -
     - met
   * - Output, 3.3 V peak, 1 kohm
     - at most 3.0 V
     - 2.962 V
     - 2.946 V
     - 2.953 V
     - met
   * - Missed pulses and gate overlap, steady and start-up runs
     - 0
     - 0
     - 0
     - 0
     - met
   * - Model PCE against the extracted transistors
     - at most 3 points
     - 0.14
     -
     -
     - met
   * - PCE stretch, typical
     - at least 82%
     - 86.6%
     -
     -
     - met
   * - VCR stretch, 2.2 V peak, 2 kohm
     - at least 0.85
     - 0.919
     - 0.917
     - 0.917
     - met

The specification's ranges also cross: a slow die can run hot and a fast die
cold. At those crossings (slow_hot: ss, 85 C, passives best-case; fast_cold:
ff, -20 C, passives worst-case) the macro starts within the limit, but at
3.3 V and 1 kohm two rows are missed and stand on the pending list. The path resistance rises on a slow die at 85 C
and falls on a fast die at -20 C, and one fixed resistance cannot hold both.

.. list-table::
   :header-rows: 1
   :widths: 40 16 14 14 16

   * - Row at the crossings
     - Limit
     - slow_hot
     - fast_cold
     - Status
   * - Start-up to 90% of final output, 2.2 V peak, 2 kohm
     - at most 10 us
     - 8.89 us
     - 6.97 us
     - met
   * - Final output of the start-up run
     - at least 1.76 V
     - 1.961 V
     - 2.023 V
     - met
   * - VCR, 3.3 V peak, 1 kohm
     - at least 0.88
     - 0.875
     - 0.913
     - missed at slow_hot
   * - Output, 3.3 V peak, 1 kohm
     - at most 3.0 V
     - 2.887 V
     - 3.013 V
     - missed at fast_cold
   * - Reverse charge, worst cycle
     - at most 5%
     - 0.43%
     - 1.86%
     - met
   * - Missed pulses and gate overlap, steady and start-up runs
     - 0
     - 0
     - 0
     - met
   * - Switch gate pulse, channel bench
     - 8.5 to 10.5 ns
     - 10.09 ns
     - 8.95 ns
     - met

The channel's own bench drives its terminal as at 3.3 V and 1 kohm and gives,
on the extracted channel, a gate pulse of 9.47, 9.76 and 9.23 ns (typical,
slow_cold, fast_hot), a gate closing +0.09, +0.26 and -0.03 ns after the
source's zero crossing, and a gate rise of 0.48 to 0.53 ns.

Performance curves
------------------

The model (``cumulus/model.py``) solves the rectifier's periodic steady state
from block results that its bench simulates at each corner. The lines are the
model and the markers the transistor points on the extracted channel, both
from ``make sweep`` of commit f088c75. The sweep was not rerun after bias-good
came to wait for the full bias (commit 3e88fd7), which moved PCE by at most
0.05 point and VCR by at most 0.002 at the two operating points in the CI
runs, well inside what the curves resolve. At the 41 transistor points that fall on the model's
grid, its PCE lies within 2.3 points of the transistors', its VCR within
0.020 and its reverse charge within 2.1 points. It reads high on PCE at light
loads and 3.3 V (by 1.2 to 2.3 points at 10 kohm), where the output rises
above the 3.0 V at which its block results end and it holds their last
value, and low on VCR at 2.2 V and 1 kohm (by 0.019), where the output lies
near 1.9 V, close to the lowest VDDC of its block results (1.8 V).

.. figure:: plots/sweep_load.png
   :width: 90%

   PCE, VCR, output and reverse charge against load at 3.3 and 2.2 V peak.

.. figure:: plots/sweep_amplitude.png
   :width: 90%

   PCE, VCR and output against amplitude at 1 and 2 kohm.

.. figure:: plots/sweep_temperature.png
   :width: 90%

   PCE and VCR against temperature at typical process. The model interpolates
   between block results taken at -20, 25 and 85 C.

The on-time code moves the gate pulse by about 0.84 ns a step. On the
extracted channel, with the terminal driven as at 3.3 V and 1 kohm
(``make sweep``, channel bench):

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10

   * - DLY[2:0]
     - 000
     - 001
     - 010
     - 011
     - 100
     - 101
     - 110
     - 111
   * - typical (ns)
     - 6.05
     - 6.95
     - 7.82
     - 8.68
     - 9.46
     - 10.30
     - 11.11
     - 11.93
   * - slow_cold (ns)
     - 6.27
     - 7.19
     - 8.07
     - 8.95
     - 9.76
     - 10.62
     - 11.45
     - 12.28

The code was swept on the channel alone, whose terminal follows a fixed
waveform. On the whole rectifier only the default code was run, so the
datasheet gives no figure for the effect of a shorter on-time at light load.

Device stress
-------------

At 3.3 V peak several devices see more than the 3.0 V that the sg13_hv model
card gives for VDS_MAX, VGS_MAX and VGD_MAX, although less than the 3.3 V of
its header. The steady runs print the two largest.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Device
     - 3.3 V peak, 1 kohm
     - 3.3 V peak, 10 kohm
   * - NMOS switch, drain to source and gate to drain while open
     - 3.12 to 3.16 V
     - 3.23 to 3.25 V
   * - PMOS pair, gate to drain (the whole differential amplitude)
     - 3.30 V
     - 3.30 V
   * - Control devices whose node follows a coil terminal
     - about 3.3 V
     -

The figures span the five corners of the sweep (``make sweep``, extracted
channel). The last row was read off runs of the cells alone, since no bench
figure prints it. At 2.2 V peak the switch and the pair stay within 2.2 V.

Layout
------

.. figure:: channel_layout.png
   :width: 100%

   The drawn channel, 222.4 by 25.0 um.

Only the control channel is drawn: one cell of 5,551 um2 holding the
comparator, the re-arm sense, both latches, the delay cell, the interlock, the
driver and the NMOS switch (16 fingers of 10 um). The macro uses it twice. The
PMOS pair and the bias mirror are simulated on their schematics. Ports are
labelled in the channel's top cell: ac and pgnd on TopMetal1, vddc on Metal2,
gnd on Metal1, the rest on their Metal3 tracks. The channel passes the kit's
KLayout DRC with no violation and LVS against its schematics.

Cell schematics
---------------

Each leaf cell is an xschem schematic, drawn with the supply at the top, the
inputs on the left and the reason for each device's size beside it.

.. figure:: schematics/pmos_pair.png
   :width: 70%

   pmos_pair: the cross-coupled PMOS pair, 440 um each.

.. figure:: schematics/nmos_switch.png
   :width: 70%

   nmos_switch: the NMOS switch and its gate's pull-down.

.. figure:: schematics/cg_comparator.png
   :width: 90%

   cg_comparator: the common-gate comparator. The size ratio of MN2 to MN1
   sets the built-in offset.

.. figure:: schematics/rearm_sense.png
   :width: 90%

   rearm_sense: senses that the channel's terminal is back near VDDC.

.. figure:: schematics/delay_cell.png
   :width: 90%

   delay_cell: the current-starved on-time with its three code capacitors.
   The ramp is precharged to vlim, tied to VDDC in the macro.

.. figure:: schematics/sr_latch.png
   :width: 90%

   sr_latch: the reset-dominant latch with enable gating, used as the pulse
   latch and the arm latch.

.. figure:: schematics/gate_driver.png
   :width: 90%

   gate_driver: three inverters tapered by 4.

.. figure:: schematics/interlock.png
   :width: 90%

   interlock: no closing while the other channel's gate is high.

.. figure:: schematics/bias_mirror.png
   :width: 90%

   bias_mirror: the IBIAS reference, the bias line and bias-good, the NAND of
   a current flag and a room detector that compares a divided VDDC with vbn.

The regulation's two cells are built but not yet placed in the macro
(`Output regulation`_).

.. figure:: schematics/bandgap.png
   :width: 100%

   bandgap: the substrate-PNP core with its amplifier and start-up branch
   (top), and refgood, which compares vref with a second small core (bottom).

.. figure:: schematics/vout_limiter.png
   :width: 100%

   vout_limiter: divider, filter, transconductor, integrator and the vlim
   follower (top), and the overvoltage comparator, its kick and the enable
   logic (bottom).

Sources
-------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figures
     - Made by
   * - Electrical characteristics
     - the whole CI run of commit 3e88fd7
   * - ``doc/sweeps/transistor.csv``, ``doc/sweeps/code.csv``
     - ``make sweep`` (``signoff sim`` of the steady and channel benches,
       gathered by ``cumulus/points.py``) on commit f088c75
   * - ``doc/sweeps/model.csv``
     - ``make sweep`` (``cumulus/sweep.py``, from the model bench's block
       results at each corner and at -20 and 85 C) on the same commit
   * - ``doc/plots/*.png``
     - ``make plots`` (``cumulus/plots.py``), from the CSV files and the
       sweep's records of commit f088c75; ``startup.png`` from the start-up
       record of the whole CI run of commit 3e88fd7 (``make plots
       SWEEP=FOLDER`` with that record in the sweep's place)
   * - ``doc/schematics/*.png``
     - ``make schematics`` (``doc/schematics.sh``)
   * - ``doc/channel_layout.png``
     - ``make picture`` (``layout/picture.py``)

A point whose run stops keeps its row in the CSV file, with its figures empty
and the error in its last column. A steady run that stops with "timestep too
small" is simulated once more at a 0.2 ns maximum step instead of the bench's
0.25 ns, with every tolerance unchanged, and its row gives the rerun's
figures with the first stop in its ``rerun`` column. In the sweep of commit
f088c75 one point stopped and carried through that way: fast_cold, 3.3 V,
5 kohm, which stopped at 418 ns on the coil's node. No point was left
without figures.
