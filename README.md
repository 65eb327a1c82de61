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
   +------------------------------------------------------------------+
   IBIAS -> bias_mirror -> VBN, bias-good        VDDC (tied to VOUT) feeds all control
```

In each half cycle one terminal is pulled low. Its comparator trips at the built-in offset and sets the pulse latch, whose output starts the delay cell and, through the three-stage driver, closes the NMOS switch. After the on-time the delay cell resets the pulse latch and the arm latch. The arm latch holds the comparator disabled, with its bias cut, until rearm_sense sees the terminal back above about 1 V, so each switch fires once a cycle. A bias-good signal from the bias mirror holds every latch reset, and so every switch open, until IBIAS flows. From 0 V the rectifier starts passively through the PMOS pair and the switches' drain junctions, and the control takes over once VOUT is about 1.2 V.

## Results

Every figure here comes from the schematic (transistors with the kit's junction areas and estimated wire loads, no layout yet), from one `signoff run signoff/cumulus.toml` of this design, and for the crossings from `signoff run signoff/crossings.toml`. Worst means the worst value over the corners typical (tt, 25 C), slow_cold (ss, -20 C) and fast_hot (ff, 85 C), or over the 16 mismatch samples at typical.

| Row | Limit | Worst | At | Typical | Status |
|---|---|---|---|---|---|
| PCE, 3.3 V peak, 1 kohm | at least 75% | 84.1% | fast_hot | 86.3% | met |
| VCR, 3.3 V peak, 1 kohm | at least 0.88 | 0.873 | fast_hot | 0.893 | missed, pending |
| VCR, 2.2 V peak, 2 kohm | at least 0.80 | 0.908 | fast_hot | 0.919 | met |
| Reverse charge, 3.3 V peak, 1 kohm | at most 5% | 0.25% | typical | 0.25% | met |
| Reverse charge, 2.2 V peak, 2 kohm | at most 5% | 3.2% | slow_cold | 0.76% | met |
| Reverse charge, worst of 16 mismatch samples, 3.3 V | at most 8% | 0.60% | sample 7 | | met |
| Reverse charge, worst of 16 mismatch samples, 2.2 V | at most 8% | 1.89% | sample 7 | | met |
| Output voltage, 3.3 V peak, 1 kohm | at most 3.0 V | 2.965 V | slow_cold | 2.956 V | met |
| Control power, 3.3 V peak, 1 kohm | at most 1.4 mW | | | 0.466 mW | met |
| Start-up to 90%, 2.2 V peak, 2 kohm | at most 10 us | 7.12 us | typical | 7.12 us | met, but see below |
| Final output of the start-up run | at least 1.76 V | 1.299 V | slow_cold | 2.033 V | missed, pending |
| Missed pulses, steady runs | 0 | 0 | | 0 | met |
| Missed pulses, end of the start-up run | 0 | 21 | slow_cold | 0 | missed, pending |
| PCE stretch, typical | at least 82% | | | 86.3% | met |
| VCR stretch, 2.2 V peak | at least 0.85 | 0.908 | fast_hot | 0.919 | met |
| VCR at the crossings, 3.3 V peak | at least 0.88 | 0.860 | slow_hot | | missed, pending |
| Output voltage at the crossings, 3.3 V peak | at most 3.0 V | 3.025 V | fast_cold | | missed, pending |
| Model PCE against the transistors | at most 3 points | | | | not built, pending |

At slow_cold the start-up run stalls near the passive output (1.3 V), so its t90 of 4.06 us is measured against that stalled value. The rows on the final output and on missed pulses catch it, and the design notes give the cause. The PMOS pair's gate-drain voltage reaches the whole differential amplitude (3.31 V at 3.3 V peak), and the open switch's drain reaches 3.18 V at slow_cold, both above the 3.0 V that the model card gives for sg13_hv. Two control devices also exceed it by a little while a switch conducts at 3.3 V peak, when its terminal undershoots to about -0.3 V: the first-stage PMOS gate of cg_comparator and the pass device of rearm_sense (gate at VDDC) each see about 3.2 to 3.3 V, which is VDDC plus that undershoot as read off the steady runs' waveforms; no figure of the bench measures it yet. The pending list, `signoff/pending`, holds every row above that is not met and every part not built yet.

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

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice, GNU make, Python 3.11 and `signoff`, the sign-off command installed on the project's machines. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make rectify    # netlists, then the steady bench at typical: prints PCE, VCR and the rest
make test       # what CI runs: netlists, pytest, and signoff run on each configuration in signoff/
```

`make` creates the Python environment (numpy, scipy, matplotlib, pytest) in `build/venv` on first use, and `.ci/run` checks the tools and then calls `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic |
| `spice/` | hand-written levels above them: `channel.sp`, `cumulus_rectifier.sp` |
| `benches/` | ngspice decks: `steady.sp`, `startup.sp` |
| `cumulus/measure.py` | measurement of PCE, VCR, reverse charge and timing from a bench record |
| `tests/` | pytest tests of the measurement, and `tests/faults/` with the planted faults |
| `signoff/` | `cumulus.toml` (the locked rows and the project's own), `crossings.toml`, `pending` |
| `doc/` | `design_review.rst`, `design_notes.rst` |

## Benches

The bench drives a 250 nH coil with 1.78 ohm in series from a sinusoidal EMF, with 551 pF across the coil terminals, and loads VOUT with R_L and 4.7 nF with 50 mohm in series. VDDC is tied to VOUT, IBIAS is 10 uA from VOUT through a source that stops conducting below 0.2 V across it, and the code pins are tied through 1 kohm. Zero-volt sources measure the pin currents.

`steady` finds the EMF that gives the row's amplitude by three correction passes (16, 12 and 12 cycles) and then records the last ten of 16 cycles, 56 cycles in all. `cumulus.measure` fails the run when the amplitude is more than 1% off, when VOUT moves more than 0.5% across the measured cycles, or when the record is truncated or garbled. `startup` is one 15 us run from 0 V, and its final output is the mean of its last ten cycles.

PCE is the power into the load network over the power into AC_P and AC_N. Reverse charge is the charge each switch passes from AC to PGND over its forward charge, the worse of the two switches. A missed pulse is any cycle in which a switch gate does not rise exactly once.
