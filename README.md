# cumulus-rectifier

cumulus-rectifier is a 13.56 MHz active full-wave rectifier hard macro in IHP SG13G2. It sits between the receive coil of a wirelessly powered implant and the chip's storage capacitor, and turns 2.2 to 3.3 V peak of coil voltage into a 1.7 to 3.0 V supply, with a power conversion efficiency (PCE) of at least 75% at about 8.5 mW out, from -20 to 85 C. Every device is sg13_hv.

The power stage is a cross-coupled PMOS pair with two NMOS active diodes. Each NMOS switch is fired by a common-gate comparator whose input pair is deliberately mismatched: the built-in offset trips the comparator while its coil terminal is still above ground, so that by the time the latch and the driver have acted the switch closes at the zero crossing and not several nanoseconds late.

## Block diagram

```
           receive coil (250 nH, Q 12) with 551 pF across it, off chip
   AC_P o--------+---------------------------------------+--------o AC_N
                 |          +---------------+            |
                 +----------|  pmos_pair    |------------+
                 |          | MP1, MP2      |---> VOUT ---> load: R_L, 4.7 nF + 50 mohm
                 |          +---------------+            |
       channel P |                                       | channel N (same cell)
   +-------------+------------------------------------------------+
   | cg_comparator --> pulse latch --> gate_driver --> nmos_switch --> PGND
   |   ^ en              ^ en   | q                                  |
   |   |                 |      +--> delay_cell (DLY[2:0]) --+       |
   |   +------ arm latch <-- rearm_sense (terminal back up)  |       |
   |              ^ reset <--------- end of on-time ---------+       |
   |   interlock: no closing while the other channel's gate is high  |
   +------------------------------------------------------------------+
   IBIAS -> bias_mirror -> VBN, bias-good        VDDC (tied to VOUT) feeds all control
```

In each half cycle one terminal is pulled low. Its comparator trips at the built-in offset and sets the pulse latch, whose output starts the delay cell and, through the three-stage driver, closes the NMOS switch. After the on-time the delay cell resets the pulse latch and the arm latch. The arm latch holds the comparator disabled, with its bias cut and its inner nodes cleared, until rearm_sense sees the channel's own terminal back within about 0.25 V of VDDC, where the PMOS pair clamps the idle terminal. A terminal that bounces after an early opening stays far below that level, so each switch fires once a cycle. The interlock lets the pulse latch set only while the other channel's gate_on is low, and raises this channel's gate_on from the moment its own pulse latch sets until its gate is back below an NMOS threshold, so the two switches are never on together.

From 0 V the rectifier starts passively through the PMOS pair and the switches' drain junctions. A 200 kohm resistor holds each switch gate at its source while VDDC is too low to drive it. Bias-good holds every latch reset until IBIAS exceeds a reference of 6 to 8 uA and VDDC stands at least 1.24 times the bias line, which puts 0.24 to 0.27 V across a source feeding IBIAS from VDDC. A source that needs 0.2 V then delivers its full current. Bias-good rises at 1.23 V at ff and 85 C and 1.37 V at ss and -20 C, 0.1 V below the passive output at the slow corners (1.475 V at slow_cold, 2.2 V peak, 2 kohm, from a start-up run with IBIAS off outside CI), and falls again at 1.22 times the bias line (1.21 to 1.35 V) with IBIAS still in full (the bias_good rows in Results below). The reference is switched off once bias-good is up, so it costs nothing in operation.

## Results

Whole-circuit figures come from the extracted channel: both channel instances run on the netlist that `signoff` extracts from the drawn channel (the drawn devices with their junctions and the channel's wiring capacitance, no wire resistance), with pmos_pair and bias_mirror on their schematics. The channel's own rows come from its bench on the same extracted netlist, and the block rows from the cells' schematics. All are from the whole CI run of commit 3e88fd7 on a fresh clone: `signoff run` of `signoff/cumulus.toml`, `signoff/channel.toml` and `signoff/crossings.toml`. Worst is the worst over the corners typical (tt, 25 C), slow_cold (ss, -20 C) and fast_hot (ff, 85 C), over the 16 mismatch samples at typical, or over the crossings slow_hot (ss, 85 C) and fast_cold (ff, -20 C). The start-up runs feed IBIAS through a source that stops conducting below 0.2 V across it, except the one row that names a linear source.

| Row | Limit | Worst | At | Typical | From | Status |
|---|---|---|---|---|---|---|
| PCE, 3.3 V peak, 1 kohm | at least 75% | 86.1% | fast_hot | 86.6% | extracted | met |
| VCR, 3.3 V peak, 1 kohm | at least 0.88 | 0.893 | slow_cold | 0.898 | extracted | met |
| VCR, 2.2 V peak, 2 kohm | at least 0.80 | 0.917 | fast_hot | 0.919 | extracted | met |
| Reverse charge, worst cycle, 3.3 V peak, 1 kohm | at most 5% | 0.92% | fast_hot | 0.79% | extracted | met |
| Reverse charge, worst cycle, 2.2 V peak, 2 kohm | at most 5% | 2.28% | slow_cold | 1.24% | extracted | met |
| Reverse charge, worst of 16 mismatch samples, 3.3 V | at most 8% | 1.03% | sample 11 | | extracted | met |
| Reverse charge, worst of 16 mismatch samples, 2.2 V | at most 8% | 1.64% | sample 4 | | extracted | met |
| Output voltage, 3.3 V peak, 1 kohm | at most 3.0 V | 2.962 V | typical | 2.962 V | extracted | met |
| Control power, 3.3 V peak, 1 kohm | at most 1.4 mW | | | 0.484 mW | extracted | met |
| Start-up to 90%, 2.2 V peak, 2 kohm | at most 10 us | 9.41 us | slow_cold | 7.82 us | extracted | met |
| Start-up to 90% at the crossings | at most 10 us | 8.89 us | slow_hot | | extracted | met |
| Start-up to 90% with a linear bias source | at most 10 us | 9.44 us | slow_cold | | extracted | met |
| Final output of the start-up runs | at least 1.76 V | 1.961 V | slow_hot | 2.001 V | extracted | met |
| Missed pulses, steady and start-up runs | 0 | 0 | | 0 | extracted | met |
| Both switch gates above 0.4 V together, steady and start-up runs | 0 ns | 0 | | 0 | extracted | met |
| PCE stretch, typical | at least 82% | | | 86.6% | extracted | met |
| VCR stretch, 2.2 V peak | at least 0.85 | 0.917 | fast_hot | 0.919 | extracted | met |
| Bias-good: IBIAS at its rise and at its fall, share of 10 uA | at least 99% | 99.81% (fall) | fast_hot | 100% | schematic | met |
| Bias-good: VDDC at its rise | at most 1.40 V | 1.373 V | slow_cold | 1.303 V | schematic | met |
| Bias-good: hysteresis | at least 10 mV | 20.6 mV | fast_hot | 23.6 mV | schematic | met |
| Channel: switch gate pulse, 3'b100, terminal as at 3.3 V | 8.5 to 10.5 ns | 9.23 to 9.76 ns | fast_hot, slow_cold | 9.47 ns | extracted channel | met |
| Channel: gate against the source's zero crossing | -1.3 to 0.7 ns | -0.03 to +0.26 ns | fast_hot, slow_cold | +0.09 ns | extracted channel | met |
| Channel: gate rise, 10 to 90% | 0.25 to 1.0 ns | 0.48 to 0.53 ns | | 0.48 ns | extracted channel | met |
| Channel: terminal's lowest voltage while the switch is on | at least -0.24 V | -0.167 V | fast_hot | -0.158 V | extracted channel | met |
| Channel: gate pulses over three dips | 3 | 3 | | 3 | extracted channel | met |
| Channel: DRC (kit's KLayout deck), LVS | 0 violations, match | 0, match | | | layout | met |
| Switch path's strap and via resistance | under 0.5 ohm | 0.627 ohm | kit's high-end values | 0.370 ohm | layout, `make straps` on commit b896209 | met at typical values only |
| Delay-cell on-time at 3'b100, VDDC 1.2 V | at most 12 ns | 9.17 ns | slow_cold | 7.89 ns | schematic | met |
| Model PCE against the transistors, 3.3 V peak, 1 kohm | at most 3 points | | | 0.14 points (model 86.49%, transistors 86.63%) | model and extracted | met |
| Switch current at its opening (gate at VDDC/2), share of the cycle's peak, 3.3 V peak, 1 kohm | no limit | 29.5% (28.6% over mismatch) | slow_cold (sample 3) | 34.2% | extracted | printed |
| Switch current at its opening, 2.2 V peak, 2 kohm | no limit | 0.15% (0.75% over mismatch) | slow_cold (sample 14) | 5.7% | extracted | printed |
| VCR at the crossings, 3.3 V peak | at least 0.88 | 0.875 | slow_hot | | extracted | missed, pending |
| Output voltage at the crossings, 3.3 V peak | at most 3.0 V | 3.013 V | fast_cold | | extracted | missed, pending |
| Reverse charge, missed pulses and overlap at the crossings | 5%, 0, 0 ns | 1.86%, 0, 0 | fast_cold | | extracted | met |
| Channel gate pulse at the crossings | 8.5 to 10.5 ns | 8.95 to 10.09 ns | fast_cold, slow_hot | | extracted channel | met |
| Comparator, re-arm and bias-good benches at the crossings | their rows | all met | | | schematic | met |

Against its schematic (the same transistors with no wire at all, `signoff sim --schematic` of the same benches outside CI on commit b896209), the extracted channel's gate pulse is about 2.1 ns longer (9.23 to 9.76 ns over the corners, against 7.18 to 7.66 ns) and it closes about 0.5 ns later (-0.03 to +0.26 ns, against -0.54 to -0.27 ns). The channel's latches and delay cell are sized for its drawn wiring (design notes), so the schematic alone is no longer the design point: the steady run at fast_hot, 3.3 V gave PCE 83.8% and VCR 0.855 on the schematic, against 86.1% and 0.895 on the extracted channel, because its shorter pulse opens the switch early. At typical the schematic record missed the 5 mV settling acceptance (-9.8 mV) and gave no figures.

The strap and via resistance is computed by `make straps` from the drawing at the kit's typical values, since the capacitance-only extraction leaves it out. At the kit's high-end values it is 0.627 ohm, over the 0.5 ohm budget. The design notes give the breakdown.

The device stress at 3.3 V peak, from the same run on the extracted channel: the open switch's drain reaches 3.16 V and its gate-drain 3.16 V (slow_cold), the PMOS pair's source-drain 3.14 V (fast_hot), and its gate-drain the whole differential amplitude, 3.30 V, by construction. All are above the 3.0 V that the model card gives for sg13_hv. Control devices whose node follows a coil terminal see VDDC plus the terminal's undershoot, up to about 3.3 V (read off runs of the cells alone, since no bench figure prints them). The design notes give the devices.

The whole `.ci/run` of commit 3e88fd7 on a fresh clone (CI=true, an empty HOME, `../shared` beside it) exited 0 and printed SIGNOFF PASS for `cumulus` and `channel`, SIGNOFF OPEN for `crossings` (its two pending rows), all four planted faults caught, and 126 pytest tests passed. It took 158.5 CPU minutes (user 157.8, system 0.7) and 32.5 minutes on 8 cores, on a machine where a steady run takes 2.3 times as long as on that of the run before. The model bench's steady run at typical, 3.3 V and 1 kohm took 126.1 CPU seconds in the same run, so the whole run cost 75 such steady runs, within the 85 budgeted so that a slow 2-core machine still finishes within CI's 120 minutes. By the runs' own times, the six start-up runs took about 27 of them, the 40 steady runs of the rows about 36 and the loop bench's five runs 4 (design notes, "CPU time of six start-up runs"). The pending list, `signoff/pending`, holds every row above that is not met and every part not built yet.

## Output regulation

The output is not regulated yet, but the blocks that will regulate it are built and judged on their own benches (architecture, Output regulation). The limiter shortens both channels' on-time once VOUT reaches its set point. It compares a divided VOUT (poly, filtered near 1.6 MHz) with a bandgap reference in a transconductor that charges an integrating capacitor with a zero, and its output, vlim, is the precharge level of both delay cells' ramps: at VDDC the on-time is the code's, and each volt below takes about 4.7 ns off it. Integral action leaves no static error at the output resistance of 73 to 85 ohm that the rectifier has at a held amplitude. While VOUT is below the set point, and while refgood or REG_EN is low, the integrator rests at its no-limit end and vlim stays within 10 mV of VDDC. A fast comparator at 3.0 V forces the shortest on-time within a cycle. Figures are from the whole CI run of commit 3e88fd7, on the schematics, at typical, slow_cold and fast_hot (`signoff/cumulus.toml`) and at the crossings slow_hot and fast_cold (`signoff/crossings.toml`); the start-up, supply-current and delay rows run at the first three only:

| Figure | Row's limit | typical | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| vref, VDDC 3.0 V | | 1.1880 V | 1.1862 V | 1.1869 V | 1.1862 V | 1.1862 V |
| vref against typical (vref_spread) | within 0.6% | 0.00% | -0.16% | -0.10% | -0.15% | -0.15% |
| vref at the end of a 2 us ramp to 1.7 V (vref_startup) | within 1% | 0.54% | 0.02% | 0.21% | | |
| vref 1 us after a 0.3 V step (vref_startup_step) | within 0.1% | 0.006% | 0.059% | 0.002% | | |
| refgood high by the end of the 4 us start-up run, and wrong with vref pulled 1% or 3% off | 1, and 0 errors | 1, 0 | 1, 0 | 1, 0 | | |
| Bandgap supply current, VDDC 3.0 V | at most 10 uA at typical | 9.4 uA | 7.1 uA | 13.1 uA | | |
| Limiter set point, ideal 1.1877 V reference | 2.937 to 2.973 V | 2.9556 V | 2.9564 V | 2.9549 V | 2.9546 V | 2.9562 V |
| Overvoltage trip | 2.985 to 3.015 V | 2.9995 V | 2.9999 V | 2.9989 V | 2.9990 V | 2.9998 V |
| Overvoltage to vlim 90% of the way to its floor | at most 74 ns | 54.6 ns | 64.7 ns | 46.1 ns | 56.5 ns | 52.0 ns |
| vlim below VDDC at rest | at most 10 mV | 4.4 mV | 4.8 mV | 4.3 mV | 5.2 mV | 3.8 mV |
| vlim below VDDC over the set point with refgood or REG_EN low | at most 1 mV | 0.03 mV | 0.03 mV | 0.04 mV | 0.07 mV | 0.02 mV |
| vlim's floor below VDDC | | 1.19 V | 1.21 V | 1.16 V | 1.16 V | 1.21 V |
| Limiter supply current at rest | at most 7 uA at typical | 6.5 uA | 4.2 uA | 10.9 uA | 9.6 uA | 4.9 uA |
| Loop's phase margin at the onset, 1 kohm (crossover) | at least 45 deg | 90 deg (12.5 kHz) | 91 deg (8.7 kHz) | 89 deg (19.1 kHz) | 89 deg (15.6 kHz) | 91 deg (10.9 kHz) |
| Loop's phase margin at the deepest point, 10 kohm (crossover) | at least 45 deg | 62 deg (352 kHz) | 72 deg (334 kHz) | 49 deg (387 kHz) | 56 deg (362 kHz) | 62 deg (383 kHz) |
| Delay cell's on-time against vlim, 3'b100, VDDC 3.0 V | | 4.64 ns/V | 4.56 ns/V | 4.75 ns/V | | |
| Its departure from a line down to 2.5 ns (delay_vlim_linearity) | at most 2% | 0.53% | 0.59% | 0.49% | | |
| Drop below VDDC where it reaches 2.5 ns | | 0.94 V | 1.00 V | 0.87 V | | |

The loop stays within 0.04 mV of its operating point after a 1 mV kick at both points at every corner (loop_quiet). The bandgap's output noise is 653 uV rms from 10 Hz to 10 MHz at typical, 29% of its power from the poly resistors (`make bandgap-noise`, design notes). At vlim = VDDC the channel bench's gate pulse at codes 3'b011, 3'b100 and 3'b101 is within 2 ps of `doc/sweeps/code.csv` at typical and slow_cold, so the code table is unchanged at rest.

The bandgap is a 1:24 substrate-PNP core self-biased through an amplifier, with a start-up branch, and its refgood compares vref with a second small core of its own. Its mismatch is 0.35% (sigma over 64 samples at typical), above the 0.3% that the set point's budget leaves it. The delay cell's law is linear only down to about 4 ns at the switch gate of the drawn channel, so at 5 to 10 kohm the limiter will regulate in the collapse below it, where the loop bench's deepest point is a secant over a steep step. The limiter is not wired into the macro: the whole-circuit steady bench cannot yet start the reference from its uic start, and a regulated output settles with the loop, over microseconds (design notes, "The reference in a whole-circuit start"). Until it is, `cumulus_rectifier` ties both channels' vlim to VDDC and has no REG_EN pin, and every whole-circuit figure above is the open-loop rectifier's.

## Datasheet and sweeps

The datasheet, [`doc/datasheet.rst`](doc/datasheet.rst), gives the macro's operation, ports, operating conditions and sign-off figures at every corner, the device stress, the layout and each leaf cell's schematic, with curves of PCE, VCR, output and reverse charge against amplitude, load and temperature. Its load range comes from `make sweep`, which runs outside CI:

- the model bench at the three corners and at typical process at -20 and 85 C, and the model over 2.2 to 3.3 V, 1 to 10 kohm and -20 to 85 C (`cumulus/sweep.py`, 280 points, `doc/sweeps/model.csv`);
- steady runs on the extracted channel at 1, 1.5, 2, 3, 5 and 10 kohm at 3.3 V, 1, 2, 3, 5 and 10 kohm at 2.2 V, at the three corners and the two crossings (3.3 V), at 2.75 V, and at typical process at -20 and 85 C, gathered by `cumulus/points.py` into `doc/sweeps/transistor.csv` (60 points);
- the channel bench at every on-time code at typical and slow_cold (`doc/sweeps/code.csv`);
- one start-up run at typical, whose record the plots use.

A point whose run stops is a row with its error. A steady run that stops with "timestep too small" is run once more at a 0.2 ns maximum step instead of 0.25 ns, every tolerance unchanged, and its row keeps the first stop (in the sweep of commit f088c75, one point: fast_cold, 3.3 V, 5 kohm). `make plots` draws `doc/plots/` from the CSV files and the sweep's records (the committed start-up curve from the start-up record of the whole CI run of commit 3e88fd7, put in the sweep's place, since the sweep predates the bias-good that waits for the full bias), and `make schematics` draws `doc/schematics/` from the leaf schematics.

In short, every row holds together from 1 kohm to about 1.2 kohm at 3.3 V peak and from 1 to about 2.4 kohm at 2.2 V peak. Lighter loads keep the function rows (one pulse a cycle, no gate overlap) but lift the output above 3.0 V at 3.3 V peak (the output is not regulated) and raise reverse charge, because the on-time and the built-in offset are fixed (design review findings 30 and 31). `make sweep` of commit f088c75 on a fresh clone took 158.6 CPU minutes (user 158.0, system 0.6) and 45.9 minutes with JOBS=7 on 8 cores. The sweep was not rerun for the bias-good of commit 3e88fd7 and its steady bench's first correction, which moved the figures at the two operating points by at most 0.05 point of PCE and 0.002 of VCR in the CI runs, so its curves and load ranges stand as they were measured on commit f088c75.

## Model

`cumulus/model.py` is a cycle-level model of the rectifier on its tank, written as its equations read. The coil current and the tank voltage are its states, and the rectifier is a branch across the tank: one PMOS of the pair in series with the low terminal's switch. The switch channel conducts in proportion to its gate's overdrive, and the switch still conducts as a diode from PGND once its terminal falls below ground. The comparator trips where its falling terminal reaches the built-in offset (trip_v), the gate reaches VDDC/2 one delay later, and it falls again after the on-time. The control draws its quiescent power and an energy per cycle from the output. The model solves the periodic steady state for an amplitude, a load and a temperature, with the output set by charge balance and the EMF by the amplitude, and returns PCE, VCR, the settled output, reverse charge, open_current_pct, the closing time and every loss. One operating point takes 2 to 3 CPU seconds.

Its parameters are block results, which `cumulus/blocks.py` simulates at the corner through the decks in `benches/model/`. They are taken at VDDC of 1.8, 2.4 and 3.0 V, which the model interpolates at its own output and holds beyond the ends. Away from the temperature of its blocks the model interpolates between block results taken at other temperatures (`model.between`, which the sweep feeds with results at -20, 25 and 85 C at typical process), and otherwise scales the resistances by T^1.5 and the diode by its junction law. The typical column is from the model bench in the whole CI run of commit 3e88fd7.

| Block result | Taken on | Typical, VDDC 3.0 V |
|---|---|---|
| Comparator trip level (the built-in offset) | cg_comparator with its bias mirror, DC sweep of the terminal | 0.315 V |
| Its one-sigma spread | the kit's mismatch coefficients and the comparator's sizes, weighted by the small-signal values at the trip | 14.9 mV |
| Delay from the trip level to the switch gate at VDDC/2 | extracted channel, sine-shaped terminal through 9.1 ohm at 0.07 and 0.13 V/ns | 2.14 and 2.05 ns |
| Gate pulse at VDDC/2, gate rise and fall | the same runs | 9.45, 0.48 and 0.37 ns |
| Switch and PMOS resistance at 10 mA | nmos_switch at VGS = VDDC, pmos_pair with its gate at 0 V | 9.39 and 11.47 ohm |
| Off switch below ground, fitted as a diode | nmos_switch with its gate at PGND, at 0.1, 1 and 10 mA | 0.49, 0.62 and 1.07 V |
| Control: one channel idle, one channel's energy a cycle, bias mirror | the extracted channel runs, bias_mirror | 67.6 uW, 11.2 pJ, 49.0 uW |
| Terminal capacitance, and the switch's part to PGND | extracted channel, pmos_pair and wiring, at half the output | 1.29 and 0.13 pF |

The model bench (`model`, a command bench in `signoff/cumulus.toml`) runs these block simulations, the model, and one steady run of the whole circuit on the extracted channel at 3.3 V and 1 kohm, and compares their PCE. In the whole CI run of commit 3e88fd7, at typical:

| Typical, 3.3 V peak, 1 kohm | Model | Transistors (extracted channel) |
|---|---|---|
| PCE | 86.49% | 86.63% |
| VCR | 0.8945 | 0.8977 |
| Reverse charge, worst cycle | 0.35% (0.39% with the trip level 3 sigma off) | 0.79% |
| Switch current at its opening, share of the peak | 20.0% | 34.2% |
| Closing, gate at VDDC/2 against the terminal's zero crossing | +0.17 ns | -0.17 ns |
| Control power | 0.474 mW | 0.484 mW |

At slow_cold and fast_hot (`signoff sim` of the model bench outside CI, on commit 3e88fd7) the model gave PCE 86.34% and 85.92% against 86.44% and 86.14%, errors of 0.10 and 0.22 points.

The model predicts the reverse charge of the bench as the bench counts it, including the displacement current of the switch's drain-to-PGND capacitance, which carries no energy. Its closing time and opening current differ from the steady record's, mostly because the steady bench's 0.25 ns step closes the switch about 0.2 ns early (design notes, "Model against the transistors"). The trip level's spread enters as the model's reverse charge with the trip level moved by three sigma either way (reverse_model_3sigma_pct).

## Layout

`layout/channel.py` draws the channel as one cell, 222.4 by 25.0 um (5,551 um2), with the kit's PCells: a row of PMOS under the VDDC tap rail, a row of NMOS over the GND rail, and Metal3 tracks between them, which each terminal reaches on Metal2 (PMOS) or Metal4 (NMOS). The comparator sits at the left behind its own ptap ring, its input pair and its mirror in one row each between dummies, with the pulse latch right of the ring. The NMOS switch (16 fingers of 10 um) sits at the right in its own ptap ring, with its source and drain strapped on Metal2 to Metal5 to TopMetal1 strips at its edges. The coil terminal's sense wire takes the lowest track with a GND track beside it. Every port is labelled in the top cell: ac and pgnd on TopMetal1, vddc on Metal2, gnd on Metal1, the rest on their Metal3 tracks. In the CI run of commit b896209 its extraction held 606 fF of wiring capacitance (the figure channel.wiring_fF), and `signoff` gave its area as 5,551 um2.

![The drawn channel](doc/channel_layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| AC_P, AC_N | inout | Coil terminals, about -0.7 to 3.2 V |
| VOUT | output | Rectified output, 1.7 to 3.0 V |
| VDDC | supply | Control supply, tied to VOUT outside the macro |
| GND | supply | Control ground and substrate |
| PGND_P, PGND_N | supply | Sources of the two NMOS switches, tied to GND outside the macro |
| IBIAS | input | Bias current, 10 uA sunk into the macro |
| DLY[2:0] | input | On-time code, static, VDDC or GND; default 3'b100 |

The channel cell (`spice/channel.sp`) is drawn as one layout (see Layout above), and both instances are cross-wired through two pins of their own:

| Channel pin | Direction | Description |
|---|---|---|
| ac | inout | The channel's coil terminal |
| vddc, gnd, pgnd | supply | Control supply and ground, switch source |
| vbn, bgood, bgoodb | input | Bias line, bias-good and its complement from bias_mirror; bgoodb clears both latches |
| dly2, dly1, dly0 | input | On-time code |
| gate_on | output | High while this channel's pulse latch is set or its switch gate is above an NMOS threshold |
| other_on | input | The other channel's gate_on, which keeps this channel's pulse latch from setting while high |
| vlim | input | Precharge level of the delay cell's ramp: VDDC gives the code's on-time, each volt below it about 4.7 ns less; tied to VDDC in the macro until the limiter drives it |

## Pending

`signoff/pending` lists what is not met or not built, and CI prints it:

| Key | Why |
|---|---|
| output_regulator | The reference, the limiter and the delay cell's vlim input are built and judged on their own benches, but the limiter is not wired into the macro: the whole-circuit benches cannot yet start the reference, and a regulated output settles far slower than a steady run lasts (Output regulation above). |
| vout_clamp | The shunt clamp for fixed coupling is not built. |
| regulation_rows | The whole-circuit rows of the regulation (vout_light, regulated_mismatch, regulation_step, make startup-light) wait for the limiter in the macro. |
| crossings:spec:vcr_3v3_crossing | VCR 0.875 at slow_hot, 3.3 V, 1 kohm |
| crossings:spec:vout_max_crossing | VOUT 3.013 V at fast_cold, 3.3 V, 1 kohm |

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, KLayout, ngspice, GNU make, Python 3.11 and `signoff`, the sign-off command installed on the project's machines. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make rectify    # netlists, then the steady bench at typical: prints PCE, VCR and the rest
make test       # what CI runs: netlists, pytest, and signoff run on each configuration in signoff/
```

`make` creates the Python environment (numpy, scipy, matplotlib, pillow, pytest) in `build/venv` on first use, and `.ci/run` checks the tools and then calls `make test`. `make layout` draws the channel into `build/layout/channel.gds`, `make picture` redraws `doc/channel_layout.png` from it, and `make straps` prints the switch path's strap and via resistance. `make model` runs the model bench at typical, and `make bandgap-noise` the bandgap's noise analysis. `make review` runs the review's start-up cases outside CI (`benches/review/`), on the schematic channel. `make sweep` runs the characterisation above (set `JOBS`, default 2, to the cores to use), `make plots` redraws the datasheet's curves from its results, and `make schematics` redraws the schematic pictures, which needs rsvg-convert and pngquant (Debian's librsvg2-bin and pngquant).

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic |
| `spice/` | hand-written levels above them: `channel.sp`, `cumulus_rectifier.sp` |
| `layout/` | `channel.py`, which draws the channel with the kit's PCells; `picture.py`; `straps.py`, the switch path's resistance |
| `benches/` | ngspice decks: `steady.sp`, `startup.sp`, the channel's own `channel.sp`, the block benches `delay.sp`, `delay_vlim.sp`, `comparator.sp`, `rearm.sp`, `bias_good.sp`, the regulation's `bandgap.sp`, `bandgap_noise.sp`, `limiter.sp` and `loop.sp`, in `model/` the block decks of the model bench, and in `review/` the runs made outside CI |
| `cumulus/measure.py` | measurement of PCE, VCR, reverse charge, settling, timing and device stress from a bench record |
| `cumulus/model.py` | the cycle-level model of the rectifier on its tank |
| `cumulus/blocks.py`, `cumulus/bench.py` | the model bench: block simulations at the corner, the model and one steady run |
| `cumulus/sweep.py`, `cumulus/points.py`, `cumulus/plots.py` | `make sweep` and `make plots`: the model's sweep, the transistor points gathered from `signoff sim`, the datasheet's curves |
| `tests/` | pytest tests of the measurement, the model and the model bench's own code, `tests/cases/` with their input files, and `tests/faults/` with the planted faults |
| `signoff/` | `cumulus.toml` (the locked rows and the project's own), `crossings.toml`, `channel.toml` (the drawn channel: DRC, LVS and its bench), `pending` |
| `doc/` | `datasheet.rst`, `design_review.rst`, `design_notes.rst`, `channel_layout.png` (made by `make picture`), `sweeps/` (made by `make sweep`), `plots/` (`make plots`), `schematics/` and `schematics.sh` (`make schematics`) |

## Benches

The bench drives a 250 nH coil with 1.78 ohm in series from a sinusoidal EMF, with 551 pF across the coil terminals, and loads VOUT with R_L and 4.7 nF with 50 mohm in series. VDDC is tied to VOUT, IBIAS is 10 uA from VOUT through a source that stops conducting below 0.2 V across it, I = 10u*0.5*(1 + tanh((V - 0.2)/5 mV)), and the code pins are tied through 1 kohm. Zero-volt sources measure the pin currents.

`steady` is one 23-cycle transient. It starts with the tank at its zero crossing (both terminals at VOUT, the coil current of the loaded tank), the output precharged and the bias line at 1.05 V, with the EMF taken from the loaded tank. At the third, seventh and eleventh cycle the run is stopped and corrected: the output gets a one-cycle charge step to the last cycle's VCR times the row's amplitude, and the EMF is set for the input power that this output needs, through the tank, scaled from the second correction on by what the last EMF really gave. From the second correction on the step also takes out the last cycle's slope. The last ten cycles are measured. `cumulus.measure` fails the record when the amplitude is more than 1% off, when VOUT moves more than 0.5% across the measured cycles, when VOUT is still more than 5 mV from its settled value (the slope of the cycle means times the output's time constant, C_L (R_L || 1 kohm), the source resistance bounded from a load step at typical that gave about 640 ohm), or when the record is truncated or garbled. A record in which a switch misses pulses is a failing circuit, which the bench need not settle, so if it fails those checks it still gives its pulse figures (and no others) for the function rows. `startup` is one 15 us run from 0 V, and its final output is the mean of its last ten cycles. Its parameter `ibias_linear=1` swaps the bias source for one whose current falls linearly below 0.2 V, I = 10u*min(1, V/0.2), as a transistor source leaving saturation does.

PCE is the power into the load network over the power into AC_P and AC_N. VCR is the settled output over the measured amplitude, and vout_v is that VCR times the row's amplitude. Reverse charge is the charge a switch passes from AC to PGND over its forward charge, in the worst single cycle of either switch. A missed pulse is any cycle in which a switch gate does not rise exactly once, and both_on_ns is the time both switch gates spend above 0.4 V together. open_current_pct is the switch current when its gate falls through VDDC/2, as a share of that cycle's peak switch current, and negative once the current has reversed. It is printed as the lowest (open_current_pct) and highest (open_current_best_pct) over the measured cycles of both switches.

Every run uses gear integration with reltol 1e-4 and chgtol 1e-12, the steady run a 0.25 ns maximum step, and the start-up run reltol 1e-3 with the default chgtol and trtol 12 at a 0.35 ns step with the KLU solver; the design notes give the accuracy of each against tighter runs and why. `channel` runs the channel alone for four cycles: its terminal is driven through 9.1 ohm by a clipped sine fitted to the terminal of the steady bench at typical, 3.3 V and 1 kohm, VDDC is 0.897 of the amplitude through 2 ohm, the bias line comes from a diode-connected device fed 10 uA with the bias mirror's MIM capacitor, and bias-good is released after 60 ns. The on-time code comes from the corner's parameter `code` (3'b100), which `--at code=N` overrides for the code sweep. It prints the switch gate's pulse width and its closing time against the source's zero crossing, the gate's rise time, the terminal's lowest voltage while the switch is on, and the number of pulses. `model` is the command `python3 -m cumulus.bench`: the block simulations of the model (`benches/model/`, with the corner's models and the bench's cells put in front by `cumulus.blocks`), then `benches/steady.sp` at 3.3 V and 1 kohm with both channels on the extracted netlist and the steady bench's own measurement, then the model at the same point. It prints pce_model_pct, pce_transistor_pct, pce_error_pts, vcr_model and the model's and the transistors' reverse charge, opening current, closing time and control power side by side. Any ngspice error, failed measure or missing figure fails it. The block benches run one cell with its real neighbours: `delay.sp` the delay cell fed from a bias_mirror and loaded by both latches, at every code, with bias-good driven by the bench because the mirror holds it low at the row's 1.2 V, `comparator.sp` and `rearm.sp` their cells with a terminal driven through a source impedance. On these benches the corner's vdd is VDDC. `delay_vlim.sp` steps the delay cell's vlim below VDDC 3.0 V and prints the on-time's slope, its largest departure from a line down to 2.5 ns, and the drop where it reaches 2.5 ns. The block benches feed their bias from VDDC through a soft source, 10u*(1 - exp(-V/0.05)), within 1% of 10 uA above 0.25 V across it. `bias_good.sp` drives its own supply: VDDC ramps from 0 to 2.0 V in 100 us and back, IBIAS comes through the source that stops conducting below 0.2 V and then the linear one, and it prints VDDC at bias-good's rise and fall, the source's headroom and current at each edge, the hysteresis and the number of rises. The regulation's benches drive their own supplies too: `bandgap.sp` ramps VDDC from 0 to 1.7 V in 2 us, steps it to 2.0 V, holds it at 3.0 V and pulls vref 1% and 3% off through a resistor, with 0.2 pF on vref; `limiter.sp` ramps VOUT (which is VDDC) through the set point and the overvoltage level against an ideal 1.1877 V reference with the delay cells' precharge pulses on vlim; `loop.sp` breaks the limiter's loop at its sense input, with the rectifier as its averaged plant (gain on the on-time and output resistance at 1 and 10 kohm, 4.7 nF, a half-cycle lag) and the delay cell's gain taken from its own transients in the same deck, and then kicks the closed loop by 1 mV. Supply currents are averaged over a transient, never read from an operating point. `bandgap_noise.sp` is a noise analysis for `make bandgap-noise`.

Each configuration plants its own faults in a copy of the project, and `signoff run` checks that a row or check catches each. All four were caught in the whole CI run of commit 3e88fd7.

| Fault | Slip | Caught by |
|---|---|---|
| `dead_channel` (`signoff/cumulus.toml`) | channel N's bias-good pin tied to gnd, so that channel never fires | function_typical |
| `comparator_pair_lengths` (`signoff/crossings.toml`) | the lengths of the comparator's input pair swapped, which moves the built-in offset (the model's trip_v) from about 0.3 V to 0.1 V | comparator_lead at slow_hot and fast_cold |
| `switch_gate_via` (`signoff/channel.toml`) | the Via2 cuts of the switch's gate left out of the drawing | LVS |
| `bandgap_startup` (`signoff/cumulus.toml`) | the bandgap's start-up branch left out, so the core can rest with no current | vref_startup_refgood at every corner |
