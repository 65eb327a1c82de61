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

From 0 V the rectifier starts passively through the PMOS pair and the switches' drain junctions. A 200 kohm resistor holds each switch gate at its source while VDDC is too low to drive it. Bias-good holds every latch reset until IBIAS flows and VDDC stands about 0.1 V above the bias line, so that a source feeding IBIAS from VDDC delivers it in full (1.21 V rising and 1.14 V falling at ss and -20 C, 1.04 V rising at ff and 85 C). That lies below the passive output at the slowest corner (about 1.47 V), so the control takes over only where every cell works.

## Results

Every figure here comes from the schematic (transistors with the kit's junction areas and estimated wire loads, no layout yet), from the whole CI run of commit fe57dcf on a fresh clone: `signoff run` of `signoff/cumulus.toml` and of `signoff/crossings.toml`. Worst is the worst over the corners typical (tt, 25 C), slow_cold (ss, -20 C) and fast_hot (ff, 85 C), over the 16 mismatch samples at typical, or over the crossings slow_hot (ss, 85 C) and fast_cold (ff, -20 C).

| Row | Limit | Worst | At | Typical | Status |
|---|---|---|---|---|---|
| PCE, 3.3 V peak, 1 kohm | at least 75% | 86.6% | fast_hot | 87.3% | met |
| VCR, 3.3 V peak, 1 kohm | at least 0.88 | 0.893 | fast_hot | 0.897 | met |
| VCR, 2.2 V peak, 2 kohm | at least 0.80 | 0.917 | fast_hot | 0.920 | met |
| Reverse charge, worst cycle, 3.3 V peak, 1 kohm | at most 5% | 0.75% | fast_hot | 0.55% | met |
| Reverse charge, worst cycle, 2.2 V peak, 2 kohm | at most 5% | 2.61% | slow_cold | 1.07% | met |
| Reverse charge, worst of 16 mismatch samples, 3.3 V | at most 8% | 0.88% | sample 6 | | met |
| Reverse charge, worst of 16 mismatch samples, 2.2 V | at most 8% | 1.77% | sample 6 | | met |
| Output voltage, 3.3 V peak, 1 kohm | at most 3.0 V | 2.961 V | typical | 2.961 V | met |
| Control power, 3.3 V peak, 1 kohm | at most 1.4 mW | | | 0.405 mW | met |
| Start-up to 90%, 2.2 V peak, 2 kohm | at most 10 us | 7.63 us | slow_cold | 6.93 us | met |
| Final output of the start-up run | at least 1.76 V | 2.006 V | slow_cold | 2.013 V | met |
| Missed pulses, steady and start-up runs | 0 | 0 | | 0 | met |
| Both switch gates above 0.4 V together, steady and start-up runs | 0 ns | 0 | | 0 | met |
| Delay-cell on-time at 3'b100, VDDC 3.0 V | 7.4 to 8.8 ns | 7.77 to 8.42 ns | fast_hot, slow_cold | 8.10 ns | met |
| Delay-cell on-time at 3'b100, VDDC 1.2 V | at most 12 ns | 10.81 ns | slow_cold | 9.21 ns | met |
| PCE stretch, typical | at least 82% | | | 87.3% | met |
| VCR stretch, 2.2 V peak | at least 0.85 | 0.917 | fast_hot | 0.920 | met |
| VCR at the crossings, 3.3 V peak | at least 0.88 | 0.873 | slow_hot | | missed, pending |
| Output voltage at the crossings, 3.3 V peak | at most 3.0 V | 3.015 V | fast_cold | | missed, pending |
| Reverse charge, missed pulses and overlap at the crossings | 5%, 0, 0 ns | 1.36%, 0, 0 | fast_cold | | met |
| Comparator, re-arm and on-time benches at the crossings | their rows | all met | | | met |
| Model PCE against the transistors | at most 3 points | | | | not built, pending |

The device stress at 3.3 V peak, from the same run: the open switch's drain reaches 3.16 V and its gate-drain 3.16 V (slow_cold), the PMOS pair's source-drain 3.17 V (fast_hot), and its gate-drain the whole differential amplitude, 3.30 V, by construction. All are above the 3.0 V that the model card gives for sg13_hv. Control devices whose node follows a coil terminal see VDDC plus the terminal's undershoot, up to about 3.3 V (read off runs of the cells alone, since no bench figure prints them). The design notes give the devices.

The whole `.ci/run` of that commit took 135.1 CPU minutes (user plus system) and 20.9 minutes on 8 cores, within the 150 CPU minutes budgeted so that a 2-core machine finishes within CI's 120 minutes. Two runs before the leaner latches and the looser charge floor of the time-step control took 199.1 and 222.4 CPU minutes; the design review (row 8) and the design notes give the split and what changed. The pending list, `signoff/pending`, holds every row above that is not met and every part not built yet.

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

The channel cell (`spice/channel.sp`) is the block that will be drawn, and both instances are cross-wired through two pins of their own:

| Channel pin | Direction | Description |
|---|---|---|
| ac | inout | The channel's coil terminal |
| vddc, gnd, pgnd | supply | Control supply and ground, switch source |
| vbn, bgood, bgoodb | input | Bias line, bias-good and its complement from bias_mirror; bgoodb clears both latches |
| dly2, dly1, dly0 | input | On-time code |
| gate_on | output | High while this channel's pulse latch is set or its switch gate is above an NMOS threshold |
| other_on | input | The other channel's gate_on, which keeps this channel's pulse latch from setting while high |

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice, GNU make, Python 3.11 and `signoff`, the sign-off command installed on the project's machines. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make rectify    # netlists, then the steady bench at typical: prints PCE, VCR and the rest
make test       # what CI runs: netlists, pytest, and signoff run on each configuration in signoff/
```

`make` creates the Python environment (numpy, scipy, matplotlib, pytest) in `build/venv` on first use, and `.ci/run` checks the tools and then calls `make test`. `make review` runs the review's start-up cases outside CI (`benches/review/`).

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic |
| `spice/` | hand-written levels above them: `channel.sp`, `cumulus_rectifier.sp` |
| `benches/` | ngspice decks: `steady.sp`, `startup.sp`, and the block benches `delay.sp`, `comparator.sp`, `rearm.sp`, and in `review/` the runs made outside CI |
| `cumulus/measure.py` | measurement of PCE, VCR, reverse charge, settling, timing and device stress from a bench record |
| `tests/` | pytest tests of the measurement, and `tests/faults/` with the planted faults |
| `signoff/` | `cumulus.toml` (the locked rows and the project's own), `crossings.toml`, `pending` |
| `doc/` | `design_review.rst`, `design_notes.rst` |

## Benches

The bench drives a 250 nH coil with 1.78 ohm in series from a sinusoidal EMF, with 551 pF across the coil terminals, and loads VOUT with R_L and 4.7 nF with 50 mohm in series. VDDC is tied to VOUT, IBIAS is 10 uA from VOUT through a source that stops conducting below 0.2 V across it, and the code pins are tied through 1 kohm. Zero-volt sources measure the pin currents.

`steady` is one 23-cycle transient. It starts with the tank at its zero crossing (both terminals at VOUT, the coil current of the loaded tank) and the output precharged, with the EMF taken from the loaded tank. At the third, seventh and eleventh cycle the run is stopped and corrected: the output gets a one-cycle charge step to the last cycle's VCR times the row's amplitude, and the EMF is set for the input power that this output needs, through the tank, scaled from the second correction on by what the last EMF really gave. The last ten cycles are measured. `cumulus.measure` fails the record when the amplitude is more than 1% off, when VOUT moves more than 0.5% across the measured cycles, when VOUT is still more than 5 mV from its settled value (the slope of the cycle means times the output's time constant, C_L (R_L || 1 kohm), the source resistance bounded from a load step at typical that gave about 640 ohm), or when the record is truncated or garbled. A record in which a switch misses pulses is a failing circuit, which the bench need not settle, so if it fails those checks it still gives its pulse figures (and no others) for the function rows. `startup` is one 15 us run from 0 V, and its final output is the mean of its last ten cycles.

PCE is the power into the load network over the power into AC_P and AC_N. VCR is the settled output over the measured amplitude, and vout_v is that VCR times the row's amplitude. Reverse charge is the charge a switch passes from AC to PGND over its forward charge, in the worst single cycle of either switch. A missed pulse is any cycle in which a switch gate does not rise exactly once, and both_on_ns is the time both switch gates spend above 0.4 V together.

Every run uses gear integration with reltol 1e-4 and chgtol 1e-12, and the start-up run reltol 1e-3 with the default chgtol and trtol 12 at a 0.2 ns step; the design notes give the accuracy of each against tighter runs and why. The block benches run one cell with its real neighbours: `delay.sp` the delay cell fed from a bias_mirror and loaded by both latches, at every code, `comparator.sp` and `rearm.sp` their cells with a terminal driven through a source impedance. On these benches the corner's vdd is VDDC.
