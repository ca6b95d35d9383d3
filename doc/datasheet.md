# Forcel datasheet

Forcel is a complex (I/Q) gm-C channel filter IP for the low-IF receiver of a wireless microcontroller, on SKY130 at transistor level: a third-order Butterworth leapfrog with three channel modes, centred at 1.75, 2.5 and 5 MHz. The static pins S1 and S2 choose the mode by switching capacitors only, so every transconductor keeps its bias in every mode, and fo/fc is 7/6 in each. A positive-sequence input (Q lagging I by 90 degrees) is the wanted signal at +fo; its image at -fo is rejected. A six-bit capacitor trim (TRIM5 to TRIM0, one code per mode, found at 27 C and 1.8 V) sets absolute fo, and a table of code offsets by temperature holds it.

## Electrical characteristics

Min and max over the corners (tt_1v80_27: tt devices, 1.8 V, 27 C; ss_1v62_m40: ss devices, 1.62 V, -40 C; ff_1v98_125: ff devices, 1.98 V, 125 C) and, where a line has them, the modes, mismatch samples and supply and temperature points; typical at tt_1v80_27.

| parameter | conditions | min | typical | max | unit |
|---|---|---|---|---|---|
| image rejection at -fo | every mode, untrimmed, small signal; 30 mismatch samples a corner; each corner's supply and temperature; typical: the mean at tt_1v80_27 | 21.47 | 21.66 | 21.76 | dB |
| fo, mode 1 (nominal 1.75 MHz) | mode 1 (S1 S2 = 1 1), code 29 (untrimmed), small signal; each corner's supply and temperature | 1.3698 | 1.7100 | 2.1397 | MHz |
| fc, mode 1 (nominal 1.5 MHz) | mode 1 (S1 S2 = 1 1), code 29 (untrimmed), small signal; each corner's supply and temperature | 1.1611 | 1.4535 | 1.8194 | MHz |
| fo, mode 2 (nominal 2.5 MHz) | mode 2 (S1 S2 = 1 0), code 29 (untrimmed), small signal; each corner's supply and temperature | 1.9683 | 2.4425 | 3.0354 | MHz |
| fc, mode 2 (nominal 2.14 MHz) | mode 2 (S1 S2 = 1 0), code 29 (untrimmed), small signal; each corner's supply and temperature | 1.6687 | 2.0764 | 2.5823 | MHz |
| fo, mode 3 (nominal 5 MHz) | mode 3 (S1 S2 = 0 0), code 29 (untrimmed), small signal; each corner's supply and temperature | 4.0110 | 4.8952 | 5.9553 | MHz |
| fc, mode 3 (nominal 4.28 MHz) | mode 3 (S1 S2 = 0 0), code 29 (untrimmed), small signal; each corner's supply and temperature | 3.3985 | 4.1618 | 5.0684 | MHz |
| fo2/fo1 (nominal 1.4286) | untrimmed; each corner's supply and temperature | 1.4186 | 1.4283 | 1.4369 |  |
| fo2/fo1 over supply and temperature | untrimmed; -40, 27 and 125 C at 1.62 and 1.98 V, each process corner; typical: the furthest from nominal at tt_1v80_27 | 1.4173 | 1.4257 | 1.4372 |  |
| fo3/fo1 (nominal 2.8571) | untrimmed; each corner's supply and temperature; fails its 3% window at the crossing of ss transistors with res_high_po and MIM low, 1.62 V, 125 C (`fo_ratio_mode3_cross`, below) | 2.7832 | 2.8626 | 2.9282 |  |
| fo3/fo1 over supply and temperature | untrimmed; -40, 27 and 125 C at 1.62 and 1.98 V, each process corner; typical: the furthest from nominal at tt_1v80_27 | 2.7777 | 2.8722 | 2.9317 |  |
| fo drift | every mode, untrimmed; -40, 27 and 125 C at 1.62 and 1.98 V, against 27 C and 1.8 V at the same process corner; typical: the largest at tt_1v80_27 | -5.50 | -5.47 | +2.74 | % |
| THD | mode 1, 100 mV peak differential I/Q in quadrature at 1.75 MHz; each corner's supply and temperature; the worse of I and Q | -76.5 | -68.0 | -68.0 | dBc |
| input-referred noise | mode 1, 0.25 to 3.25 MHz, equal independent sources on I and Q; at the three corners' own supply and temperature only: slow transistors at 125 C, at either supply, give more, as the untrimmed passband ends below 3.25 MHz (within the specification's 200 uVrms with every cell from its schematic, above it with the extracted pole) | 136.5 | 136.5 | 155.1 | uVrms |
| supply current | idle, no signal, every mode; at tt_1v80_27, where the row is judged | 1.419 | 1.419 | 1.419 | mA |
| supply current between modes | idle, no signal; the spread of the three modes over their mean; each corner's supply and temperature | 0.000 | 0.000 | 0.001 | % |
| trimmed fo error | every mode at its code, found and measured at 27 C and 1.8 V, each process corner; typical: the largest at tt_1v80_27 | -0.22 | +0.09 | +0.72 | % |
| trimmed fo error over temperature, with the temperature table's offsets | every mode, codes found at 27 C and 1.8 V; -40, -25, -10, 5, 20, 35, 50, 65, 80, 95, 110 and 125 C at 1.62 and 1.98 V, each process corner; typical: the largest at tt_1v80_27 | -1.66 | +1.32 | +2.34 | % |
| trimmed fo error over temperature, without offsets | every mode, codes found at 27 C and 1.8 V; -40, 27 and 125 C at 1.62 and 1.98 V, each process corner; typical: the largest at tt_1v80_27 | -5.40 | -5.40 | +3.35 | % |
| trim code, mode 1 | found at 27 C and 1.8 V, each process corner (of 0 to 63; 29 untrimmed) | 10 | 27 | 53 |  |
| trim code, mode 2 | found at 27 C and 1.8 V, each process corner (of 0 to 63; 29 untrimmed) | 10 | 27 | 52 |  |
| trim code, mode 3 | found at 27 C and 1.8 V, each process corner (of 0 to 63; 29 untrimmed) | 10 | 27 | 53 |  |
| fo2/fo1 at the crossings | untrimmed; ss transistors with res_high_po and MIM low, 1.62 V, 125 C; ff transistors with res_high_po and MIM high, 1.98 V, -40 C | 1.4159 | - | 1.4387 |  |
| fo3/fo1 at the crossings | untrimmed; ss transistors with res_high_po and MIM low, 1.62 V, 125 C; ff transistors with res_high_po and MIM high, 1.98 V, -40 C | 2.7682 | - | 2.9387 |  |

## Pins

| pin | direction | use |
|---|---|---|
| INIP | in | I input, +; common mode VCM +/- 50 mV, 100 mV peak differential full scale |
| ININ | in | I input, - |
| INQP | in | Q input, + (Q lags I by 90 degrees for the wanted signal at +fo) |
| INQN | in | Q input, - |
| OUTIP | out | I output, +; common mode VCM; drives one transconductor input and 50 fF a side |
| OUTIN | out | I output, - |
| OUTQP | out | Q output, + |
| OUTQN | out | Q output, - |
| S1 | in | mode select, static CMOS on VDD |
| S2 | in | mode select, static CMOS on VDD |
| TRIM5 | in | trim code of absolute fo, MSB (6 bits, TRIM0 the LSB; a larger code is more capacitance, a lower fo); static CMOS on VDD; one code per mode, set with S1 S2; code 29 (the untrimmed design) by default |
| TRIM4 | in | trim code, bit 4 |
| TRIM3 | in | trim code, bit 3 |
| TRIM2 | in | trim code, bit 2 |
| TRIM1 | in | trim code, bit 1 |
| TRIM0 | in | trim code, bit 0 (LSB) |
| VCM | out | the common mode at which the preceding stage drives the inputs; gates only, 0 to 20 pF on the pin |
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |

*From the `.subckt forcel` lines of the top's netlist, in their order.*

## Modes

fo and fc from |H+| at each corner, untrimmed (code 29); nominal values from the design.

| S1 S2 | mode | fo nominal (MHz) | fc nominal (MHz) | fo, fc at tt_1v80_27 (MHz) | fo, fc at ss_1v62_m40 (MHz) | fo, fc at ff_1v98_125 (MHz) |
|---|---|---|---|---|---|---|
| 1 1 | 1 | 1.75 | 1.5 | 1.7100, 1.4535 | 1.3698, 1.1611 | 2.1397, 1.8194 |
| 1 0 | 2 | 2.5 | 2.14 | 2.4425, 2.0764 | 1.9683, 1.6687 | 3.0354, 2.5823 |
| 0 0 | 3 | 5 | 4.28 | 4.8952, 4.1618 | 4.0110, 3.3985 | 5.9553, 5.0684 |

S1 S2 = 0 1 is not a specified mode; the mode decode maps it to mode 1.

## Trim of absolute fo

fo follows the spread of the process's resistors and capacitors (the untrimmed fo above). The six pins TRIM5 to TRIM0 switch a binary capacitor array beside each part of every node's bank, so a code scales the capacitance of every node alike in each mode; a larger code is more capacitance and a lower fo. Code 29 is the untrimmed design. Each mode has its own code, found at 27 C and 1.8 V by successive approximation over the bits: of the two codes about nominal, mode 1 takes the one nearer nominal, modes 2 and 3 the one whose ratio to the trimmed fo1 is nearer its target, of those within 1.5% of nominal. The trim bench runs this at each process corner.

### Codes and trimmed figures

At 27 C and 1.8 V, each process corner; image rejection and node match (the largest departure of a node's capacitance per pole and side from the six pairs' mean, at nominal fo) at each mode's code.

|  | tt_1v80_27 | ss_1v62_m40 | ff_1v98_125 |
|---|---|---|---|
| mode 1: code | 27 | 10 | 53 |
| mode 1: fo at the code (MHz), error against 1.75 MHz | 1.7506 (+0.04%) | 1.7574 (+0.42%) | 1.7501 (+0.00%) |
| mode 1: fo at code 29, untrimmed (MHz) | not run | not run | not run |
| mode 2: code | 27 | 10 | 52 |
| mode 2: fo at the code (MHz), error against 2.5 MHz | 2.5024 (+0.09%) | 2.5180 (+0.72%) | 2.5060 (+0.24%) |
| mode 2: fo at code 29, untrimmed (MHz) | not run | not run | not run |
| mode 3: code | 27 | 10 | 53 |
| mode 3: fo at the code (MHz), error against 5 MHz | 5.0046 (+0.09%) | 5.0306 (+0.61%) | 4.9888 (-0.22%) |
| mode 3: fo at code 29, untrimmed (MHz) | not run | not run | not run |
| trimmed fo2/fo1 (1.42857) | 1.42942 | 1.43280 | 1.43191 |
| trimmed fo3/fo1 (2.85714) | 2.85875 | 2.86262 | 2.85059 |
| mode 1: image rejection at the code (dB) | 21.67 | 21.65 | 21.68 |
| mode 2: image rejection at the code (dB) | 21.64 | 21.62 | 21.66 |
| mode 3: image rejection at the code (dB) | 21.64 | 21.64 | 21.64 |
| mode 1: node match at the code (%) | 0.008 | 0.023 | 0.026 |
| mode 2: node match at the code (%) | 0.012 | 0.040 | 0.027 |
| mode 3: node match at the code (%) | 0.029 | 0.081 | 0.061 |

### Temperature table

A product constant: the SoC adds the offset of the 15 C band holding the die temperature to each mode's code (clamped to 0 to 63), so fo holds over temperature with codes found once at 27 C. The offsets below hold at code 27; a part at code n takes them times (49 + n) / (76), rounded, since a step moves fo by a share that goes as 1/(49 + n).

| band centre (C) | die temperature (C) | mode 1 | mode 2 | mode 3 |
|---|---|---|---|---|
| -40 | below -32.5 | +1 | +1 | +2 |
| -25 | -32.5 to -17.5 | +1 | +1 | +2 |
| -10 | -17.5 to -2.5 | +1 | +1 | +1 |
| 5 | -2.5 to 12.5 | +1 | +1 | +1 |
| 20 | 12.5 to 27.5 | 0 | 0 | 0 |
| 35 | 27.5 to 42.5 | 0 | 0 | 0 |
| 50 | 42.5 to 57.5 | -1 | -1 | -1 |
| 65 | 57.5 to 72.5 | -1 | -1 | -2 |
| 80 | 72.5 to 87.5 | -2 | -2 | -2 |
| 95 | 87.5 to 102.5 | -2 | -3 | -3 |
| 110 | 102.5 to 117.5 | -3 | -3 | -4 |
| 125 | 117.5 and above | -4 | -4 | -5 |

Each mode's code held over supply and temperature at each process corner, with the table's offsets and without them:

|  | tt_1v80_27 | ss_1v62_m40 | ff_1v98_125 |
|---|---|---|---|
| worst fo error with the table: -40, -25, -10, 5, 20, 35, 50, 65, 80, 95, 110 and 125 C; 1.62 and 1.98 V | +1.32% (mode 2, 1.98 V, -40 C, code 28) | +2.34% (mode 3, 1.98 V, 65 C, code 8) | +1.82% (mode 2, 1.98 V, -40 C, code 53) |
| worst fo error without it (the codes held): -40, 27 and 125 C; 1.62 and 1.98 V | -5.40% (mode 3, 1.62 V, 125 C, code 27) | -5.18% (mode 3, 1.62 V, 125 C, code 10) | -5.40% (mode 3, 1.62 V, 125 C, code 53) |

Over -40 to 125 C at 1.62 and 1.98 V the worst trimmed fo error is +2.34% with the table (mode 3, 1.98 V, 65 C at ss_1v62_m40) and -5.40% without it (mode 3, 1.62 V, 125 C at ff_1v98_125).

![fo against trim code](datasheet_trim.png)

fo against code in each mode at 27 C and 1.8 V, a line per process corner; dotted: nominal fo; dashed: code 29; circle: the code found. *Trim bench, signoff run `forcel` of 2026-12-25 01:36 UTC.*

## Curves

![|H+| and |H-| in each mode at the three corners](datasheet_response.png)

|H+| (solid) and |H-| (dashed; the image's response at -f) of each mode at tt_1v80_27, ss_1v62_m40, ff_1v98_125, untrimmed. *ac bench; signoff run `forcel` of 2026-12-25 01:36 UTC.*

![input-referred noise density](datasheet_noise.png)

The input-referred noise density of mode 1, sqrt(2 S_out,I / (|H+|^2 + |H-|^2)) for equal, independent sources on I and Q; integrated over the shaded band it gives 136.460 uVrms at tt_1v80_27, 155.111 uVrms at ss_1v62_m40, 144.410 uVrms at ff_1v98_125 (the `noise` row: 136.46 at tt_1v80_27, 155.111 at ss_1v62_m40, 144.41 at ff_1v98_125). *noise bench; signoff run `forcel` of 2026-12-25 01:36 UTC.*

![THD spectrum](datasheet_thd.png)

The output spectrum at tt_1v80_27: mode 1, 100 mV peak differential on I and Q in quadrature at 1.75 MHz; THD (harmonics 2 to 5) -68.077 dBc on I and -68.030 dBc on Q. *thd bench; signoff run `forcel` of 2026-12-25 01:36 UTC.*

![fo over supply and temperature](datasheet_fo_grid.png)

fo of each mode over supply and temperature at each process corner, untrimmed; the `fo_drift` row judges the drift bench's fo against 27 C and 1.8 V at the same process corner. *ac bench, 18 grid runs; signoff run `forcel` of 2026-12-25 01:36 UTC.*

## Results against the specification

Verdict of the run: **OPEN**. For each row, its limit and, from values.csv, its worst figure at each corner (the number of values there in brackets: modes, I and Q, mismatch samples, supply and temperature points), the typical figure (tt_1v80_27 on its own supply and temperature, no mismatch: one value or the range of its values; for a row that runs only mismatch samples there, their mean), the worst over the run and where (table.md), the netlist column of values.csv, and table.md's status (the note at the end says which cells ran on their extraction).

| row | limit | unit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_125 | typical (tt_1v80_27) | worst (where) | netlist | status |
|---|---|---|---|---|---|---|---|---|---|
| `image_rejection` | at least 18 | dB | 21.578 (86) | 21.552 (90) | 21.468 (90) | mean 21.66 (86) | 21.468 (ff_1v98_125 sample 16) | schematic | met on the schematic |
| `fo_ratio_mode2` | at least 1.386, at most 1.472 |  | 1.4283 | 1.43692 | 1.41862 | 1.4283 | 1.4186 (ff_1v98_125) | schematic | met on the schematic |
| `fo_ratio_mode3` | at least 2.771, at most 2.943 |  | 2.8626 | 2.92819 | 2.78324 | 2.8626 | 2.7832 (ff_1v98_125) | schematic | met on the schematic |
| `fo_drift` | at least -12, at most 12 | % | -5.473 (18) | -5.502 (18) | -5.442 (18) | -5.473 to 2.679 (grid) | -5.502 (ss_1v62_m40 temp=125 vdd=1.62) | schematic | met on the schematic |
| `current_mode_match` | at most 2 | % | 0.0 | 0.0 | 0.0005 | 0.0 | 0.0005 (ff_1v98_125) | schematic | met on the schematic |
| `thd` | at most -34 | dBc | -68.03 (2) | -76.297 (2) | -68.253 (2) | -68.077 to -68.03 | -68.03 (tt_1v80_27) | schematic | met on the schematic |
| `noise` | at most 200 | uVrms | 136.46 | 155.111 | 144.41 | 136.46 | 155.11 (ss_1v62_m40) | schematic | met on the schematic |
| `supply_current` | at most 2 | mA | 1.41869 | not judged here | not judged here | 1.41869 | 1.4187 (tt_1v80_27) | schematic | met on the schematic |
| `model_agreement` | at least -2, at most 2 | dB | 0.015 (3) | 0.031 (3) | 0.013 (3) | 0.002 to 0.015 | 0.031 (ss_1v62_m40) | schematic | met on the schematic |
| `main_function_typical` | at least 18 | dB | 21.642 (3) | not judged here | not judged here | 21.642 to 21.675 | 21.642 (tt_1v80_27) | schematic | met on the schematic |
| `cm_loop_phase_margin` | at least 45 | deg | 56.0004 (27) | 62.8828 (27) | 51.657 (27) | 56.0004 to 79.7139 | 51.657 (ff_1v98_125) | schematic | met on the schematic |
| `startup_alive` | at least 250, at most 450 |  | 340.438 | 337.287 | 342.187 | 340.438 | 337.29 (ss_1v62_m40) | schematic | met on the schematic |
| `startup_alive_slow` | at least 250, at most 450 |  | 340.425 | 337.266 | 342.191 | 340.425 | 337.27 (ss_1v62_m40) | schematic | met on the schematic |
| `logic_bench_failures` | at most 0 |  | 0.0 | not judged here | not judged here | 0.0 | 0 (tt_1v80_27) | schematic | met on the schematic |
| `logic_setup_slack` | at least 0 | ns | 6.2584 | not judged here | not judged here | 6.2584 | 6.2584 (tt_1v80_27) | schematic | met on the schematic |
| `logic_hold_slack` | at least 0 | ns | 2.3591 | not judged here | not judged here | 2.3591 | 2.3591 (tt_1v80_27) | schematic | met on the schematic |
| `logic_route_violations` | at most 0 |  | 0.0 | not judged here | not judged here | 0.0 | 0 (tt_1v80_27) | schematic | met on the schematic |

- `image_rejection`: image rejection at -fo in every mode, with fixed-seed mismatch, at every corner
- `fo_ratio_mode2`: fo2/fo1 within 3% of 1.429
- `fo_ratio_mode3`: fo3/fo1 within 3% of 2.857
- `fo_drift`: fo against its value at 27 C and 1.8 V at the same process corner, over supply and temperature
- `current_mode_match`: supply current difference between modes
- `thd`: THD in mode 1 for a 100 mV peak differential quadrature input at fo
- `noise`: input-referred noise integrated from 0.25 to 3.25 MHz in mode 1, from .noise
- `supply_current`: supply current at 1.8 V and the typical corner
- `model_agreement`: behavioural model minus transistors, mode-1 image rejection
- `main_function_typical`: the whole filter on transistors does its job at the typical corner, nominal: image rejection at -fo in every mode
- `cm_loop_phase_margin`: phase margin of every common-mode feedback loop: each node pair, every mode and trim code extreme, at every corner
- `startup_alive`: after a 1 us VDD ramp the filter's settled supply current over the bias unit current of the same run lies in its working range; a dead or stuck bias reads far outside it
- `startup_alive_slow`: the same after a 1 ms VDD ramp
- `logic_bench_failures`: the decode's self-checking bench: outputs that differ from the mode and trim tables, or are unknown
- `logic_setup_slack`: worst setup slack of the routed decode at the slow and fast corners with a 5% derate
- `logic_hold_slack`: worst hold slack of the routed decode at the slow and fast corners with a 5% derate
- `logic_route_violations`: violations left in the routed decode

### `image_rejection` over the mismatch samples

Per corner: the samples (runs), the values values.csv holds for them (one a mode; values.csv holds a value once where a run prints the same value twice), the worst, the mean, the least and the greatest.

| corner | samples | values | worst | mean | least | greatest |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 30 | 86 | 21.578 | 21.66 | 21.578 | 21.763 |
| ss_1v62_m40 | 30 | 90 | 21.552 | 21.64 | 21.552 | 21.739 |
| ff_1v98_125 | 30 | 90 | 21.468 | 21.59 | 21.468 | 21.716 |

![image_rejection over the mismatch samples](datasheet_image_rejection.png)

image_rejection at every sample and mode. *values.csv; signoff run `forcel` of 2026-12-25 01:36 UTC.*

### `op_iterations` over the mismatch samples

Per corner: the samples (runs), the values values.csv holds for them (one a mode; values.csv holds a value once where a run prints the same value twice), the worst, the mean, the least and the greatest.

| corner | samples | values | worst | mean | least | greatest |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 30 | 30 | 511.0 | 145.2 | 36.0 | 511.0 |
| ss_1v62_m40 | 30 | 30 | 5130.0 | 1037 | 520.0 | 5130.0 |
| ff_1v98_125 | 30 | 30 | 285.0 | 114.6 | 41.0 | 285.0 |

![op_iterations over the mismatch samples](datasheet_op_iterations.png)

op_iterations at every sample and mode. *values.csv; signoff run `forcel` of 2026-12-25 01:36 UTC.*

### Stretch rows

Printed, gating nothing.

| row | limit | unit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_125 | typical (tt_1v80_27) | worst (where) | netlist | status |
|---|---|---|---|---|---|---|---|---|---|
| `thd_stretch` | at most -40 | dBc | -68.03 (2) | -76.297 (2) | -68.253 (2) | -68.077 to -68.03 | -68.03 (tt_1v80_27) | schematic | met on the schematic (stretch) |
| `noise_stretch` | at most 150 | uVrms | 136.46 | 155.111 | 144.41 | 136.46 | 155.11 (ss_1v62_m40) | schematic | missed on the schematic (stretch) |

### The project's own rows

Rows of signoff/forcel.toml beyond the specification's limits file: the design's own bars.

| row | limit | unit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_125 | typical (tt_1v80_27) | worst (where) | netlist | status |
|---|---|---|---|---|---|---|---|---|---|
| `fo_absolute` | at least -30, at most 30 | % | -2.302 (3) | -21.727 (3) | 22.268 (3) | -2.302 to -2.096 | 22.268 (ff_1v98_125) | schematic | met on the schematic |
| `op_iterations` | at most 100 |  | 511.0 (30) | 5130.0 (30) | 285.0 (30) | mean 145.2 (30) | 5130 (ss_1v62_m40 sample 30) | schematic | missed on the schematic |
| `op_iterations_grid` | at most 100 |  | 634.0 (6) | 625.0 (6) | 625.0 (6) | 42.0 to 634.0 (grid) | 634 (tt_1v80_27 temp=-40 vdd=1.98) | schematic | missed on the schematic |
| `image_rejection_supply_temp` | at least 18 | dB | 21.271 (18) | 21.339 (18) | 21.129 (18) | 21.271 to 21.736 (grid) | 21.129 (ff_1v98_125 temp=125 vdd=1.62) | schematic | met on the schematic |
| `fo_ratio_mode2_grid` | at least 1.4143, at most 1.4429 |  | 1.42565 (6) | 1.43721 (6) | 1.41728 (6) | 1.42565 to 1.43022 (grid) | 1.4173 (ff_1v98_125 temp=125 vdd=1.62) | schematic | met on the schematic |
| `fo_ratio_mode3_grid` | at least 2.8286, at most 2.8857 |  | 2.87219 (6) | 2.9317 (6) | 2.77769 (6) | 2.84314 to 2.87219 (grid) | 2.7777 (ff_1v98_125 temp=125 vdd=1.62) | schematic | missed on the schematic |
| `node_cap_match` | at most 0.5 | % | 0.031 (3) | 0.075 (3) | 0.081 (3) | 0.012 to 0.031 | 0.081 (ff_1v98_125) | schematic | met on the schematic |
| `startup` | at least 317.2, at most 362 |  | 340.438 | 337.287 | 342.187 | 340.438 | 342.19 (ff_1v98_125) | schematic | met on the schematic |
| `startup_common_mode` | at most 20 | mV | 0.196 | 0.152 | 0.34 | 0.196 | 0.34 (ff_1v98_125) | schematic | met on the schematic |
| `startup_peak` | at most 2 |  | 1.1257 | 1.1747 | 1.0797 | 1.1257 | 1.1747 (ss_1v62_m40) | schematic | met on the schematic |
| `startup_settle` | at most 20 | us | 11.258 | 14.012 | 9.495 | 11.258 | 14.012 (ss_1v62_m40) | schematic | met on the schematic |
| `startup_slow` | at least 317.2, at most 362 |  | 340.425 | 337.266 | 342.191 | 340.425 | 342.19 (ff_1v98_125) | schematic | met on the schematic |
| `startup_slow_common_mode` | at most 20 | mV | 0.196 | 0.152 | 0.34 | 0.196 | 0.34 (ff_1v98_125) | schematic | met on the schematic |
| `startup_slow_peak` | at most 2 |  | 1.0001 | 1.0 | 1.0 | 1.0001 | 1.0001 (tt_1v80_27) | schematic | met on the schematic |
| `startup_slow_settle` | at most 1020 | us | 946.541 | 959.719 | 930.626 | 946.541 | 959.72 (ss_1v62_m40) | schematic | met on the schematic |
| `gm_scaled_ratio` | at least -0.5, at most 0.5 | % | 0.129507 (3) | -0.294037 (3) | 0.160149 (3) | -0.078195 to 0.129507 | -0.29404 (ss_1v62_m40) | schematic | met on the schematic |
| `bias_vcm_loop_phase_margin` | at least 45 | deg | 80.5182 | 81.6257 | 79.4606 | 80.5182 | 79.461 (ff_1v98_125) | schematic | met on the schematic |
| `bias_vcm_loop_phase_margin_pin` | at least 45 | deg | 93.6159 | 94.4541 | 92.8069 | 93.6159 | 92.807 (ff_1v98_125) | schematic | met on the schematic |
| `bias_vbc_loop_phase_margin` | at least 45 | deg | 91.8331 | 97.3971 | 91.548 | 91.8331 | 91.548 (ff_1v98_125) | schematic | met on the schematic |
| `bias_core_loop_phase_margin` | at least 45 | deg | 98.6346 | 101.912 | 97.0926 | 98.6346 | 97.093 (ff_1v98_125) | schematic | met on the schematic |
| `ctrl_rtl_netlist_failures` | at most 0 |  | 0.0 | not judged here | not judged here | 0.0 | 0 (tt_1v80_27) | schematic | met on the schematic |
| `ctrl_antenna` | at most 0 |  | 0.0 | not judged here | not judged here | 0.0 | 0 (tt_1v80_27) | schematic | met on the schematic |
| `ctrl_netlist_current` | at most 0 |  | 0.0 | not judged here | not judged here | 0.0 | 0 (tt_1v80_27) | schematic | met on the schematic |
| `ctrl_netlist_simulated` | at most 0 |  | 0.0 | not judged here | not judged here | 0.0 | 0 (tt_1v80_27) | schematic | met on the schematic |
| `model_fo` | at least -1, at most 1 | % | 0.3875 (3) | 0.3938 (3) | 0.3399 (3) | 0.086 to 0.3875 | 0.3938 (ss_1v62_m40) | schematic | met on the schematic |
| `model_noise` | at least -10, at most 10 | % | 1.278 | 1.948 | 1.387 | 1.278 | 1.948 (ss_1v62_m40) | schematic | met on the schematic |
| `model_irr_spread` | at least 0.5, at most 2 |  | 1.08 | 0.972 | 1.115 | 1.08 | 0.972 (ss_1v62_m40) | schematic | met on the schematic |
| `model_node_cap_residual` | at most 1 | % | 0.1374 | 0.1626 | 0.0789 | 0.1374 | 0.1626 (ss_1v62_m40) | schematic | met on the schematic |
| `model_fixture_drop` | at least 2.5 | dB | 3.199 (2) | 2.739 (2) | 3.654 (2) | 3.199 to 5.06 | 2.739 (ss_1v62_m40) | schematic | met on the schematic |
| `trim_fo` | at least -1.5, at most 1.5 | % | 0.095 (3) | 0.718 (3) | 0.238 (3) | 0.035 to 0.095 | 0.718 (ss_1v62_m40) | schematic | met on the schematic |
| `trim_ratio_mode2` | at least 1.4143, at most 1.4429 |  | 1.42942 | 1.4328 | 1.43191 | 1.42942 | 1.4328 (ss_1v62_m40) | schematic | met on the schematic |
| `trim_ratio_mode3` | at least 2.8286, at most 2.8857 |  | 2.85875 | 2.86262 | 2.85059 | 2.85875 | 2.8506 (ff_1v98_125) | schematic | met on the schematic |
| `trim_fo_temperature_table` | at least -2.5, at most 2.5 | % | 1.323 (6) | 2.34 (6) | 1.821 (6) | -1.185 to 1.323 | 2.34 (ss_1v62_m40) | schematic | met on the schematic |
| `trim_fo_temperature_plain` | at least -8, at most 8 | % | -5.399 (6) | -5.176 (6) | -5.4 (6) | -5.399 to -3.786 | -5.4 (ff_1v98_125) | schematic | met on the schematic |
| `trim_codes` | at least 2, at most 61 |  | 27.0 | 10.0 | 53.0 (2) | 27.0 | 10 (ss_1v62_m40) | schematic | met on the schematic |
| `trim_node_match` | at most 0.5 | % | 0.029 (3) | 0.081 (3) | 0.061 (3) | 0.008 to 0.029 | 0.081 (ss_1v62_m40) | schematic | met on the schematic |
| `trim_image_rejection` | at least 18 | dB | 21.641 (3) | 21.622 (3) | 21.641 (3) | 21.641 to 21.668 | 21.622 (ss_1v62_m40) | schematic | met on the schematic |
| `trim_bank_step_min` | at least 0.5 |  | 0.99520221 (3) | 0.93617456 (3) | 0.97381808 (3) | 0.99520221 to 0.99645244 | 0.93617 (ss_1v62_m40) | schematic | met on the schematic |
| `trim_bank_step_max` | at most 1.5 |  | 1.0159074 (3) | 1.0170998 (3) | 1.0951686 (3) | 1.0114686 to 1.0159074 | 1.0952 (ff_1v98_125) | schematic | met on the schematic |
| `model_trim_code` | at least -1, at most 1 |  | 0.0 | 1.0 (2) | 1.0 (2) | 0.0 | 1 (ss_1v62_m40) | schematic | met on the schematic |

- `fo_absolute`: absolute fo within 30% of 1.75, 2.5 and 5 MHz in each mode, untrimmed: a dead or half-started bias fails it
- `op_iterations`: Newton iterations of each of the ac bench's six operating points (ngspice's rusage totiter before and after each), the largest, in every mismatch sample: direct Newton from the design values of benches/nodeset.sp, no gmin stepping (ngspice gives up direct Newton after 100)
- `op_iterations_grid`: the same over the fo_drift grid of supply and temperature at each process corner
- `image_rejection_supply_temp`: image rejection in every mode over the fo_drift grid of supply and temperature at each process corner
- `fo_ratio_mode2_grid`: fo2/fo1 within 1% of 1.4286 at every process corner and over the supply and temperature grid, untrimmed (the specification allows 3%)
- `fo_ratio_mode3_grid`: fo3/fo1 within 1% of 2.8571 at every process corner and over the supply and temperature grid, untrimmed (the specification allows 3%)
- `node_cap_match`: each node's capacitance per pole and side (nodecap bench: Im(Y)/w at fo with the other node pairs at AC ground) within 0.5% of the six pairs' mean, in every mode, untrimmed
- `startup`: the whole filter settles into its working state from a 1 us VDD ramp: its settled supply current over the bias unit current I_U of the same run, inside the alive window of forcel.post (339.6 +/-6.6%, 5 sigma of its measured spread on each side at every corner); a dead bias prints a ratio far outside it (0 with no unit current; about 125 at tt_1v80_27 and 6060 at ss_1v62_m40 on leakage with the start-up removed)
- `startup_common_mode`: after the 1 us VDD ramp every node pair's common mode is within 20 mV of VCM, the same bound as every bench's operating-point check
- `startup_peak`: inrush from a 1 us VDD ramp: the peak supply current of the whole filter at most twice its settled current (a receiver's regulator sees at most twice the filter's idle current); the settled current is the mean over the run's last 20 us
- `startup_settle`: from the start of a 1 us VDD ramp the supply current stays within 1% of its settled value after at most 20 us. The bias's 80 pF tail line and 150 pF load line charge at 3 and 4 I_U: the load line's 0.72 V at 4 x 2.98 uA takes 9 us at ss_1v62_m40, the slowest corner, 13.4 us measured with the core's own start after the ramp; 20 us leaves about half as much again for the drawn block's wire and junction capacitance on the lines
- `startup_slow`: the whole filter settles into its working state from a 1 ms VDD ramp (the bias starts for ramps of 1 us to 1 ms): its settled supply current over I_U of the same run inside the alive window of forcel.post (339.6 +/-6.6%); a dead bias prints a ratio far outside it (about 52 at tt_1v80_27 and 5810 at ss_1v62_m40 on leakage with the start-up removed)
- `startup_slow_common_mode`: after the 1 ms VDD ramp every node pair's common mode is within 20 mV of VCM, the bound of every bench's operating-point check
- `startup_slow_peak`: inrush from a 1 ms VDD ramp: the peak supply current at most twice the settled current, the bound of the 1 us ramp
- `startup_slow_settle`: from the start of a 1 ms VDD ramp the supply current stays within 1% of its settled value after at most 1020 us: at most 20 us after VDD reaches its final value, the bound of the 1 us ramp. The bias starts at 0.59 to 0.98 V of VDD over the corners; what remains is the current's own supply dependence, within 1% 40 to 70 us before the ramp ends
- `gm_scaled_ratio`: each scaled transconductor (forcel_gm2, forcel_gm3, forcel_gm4) within 0.5% of n/12 of forcel_gm's G at 100 kHz, on the real bias: a coupling's ratio to G sets the ladder's response
- `bias_vcm_loop_phase_margin`: phase margin of forcel_bias's VCM shunt regulator in the whole filter (mode 1, code 29) on the top's own VCM load, the CMFB's reference gates with nothing on the pin, by loop gain at the break between its divider tap and its device's gate
- `bias_vcm_loop_phase_margin_pin`: the same with 20 pF on the VCM pin, the most that the datasheet's VCM row allows
- `bias_vbc_loop_phase_margin`: phase margin of forcel_bias's VBC regulator on the filter's 48 cascode gates, by loop gain at the break between its divider tap and its device's gate
- `bias_core_loop_phase_margin`: phase margin of forcel_bias's core (the beta multiplier round its NMOS diode), by loop gain at the break between the diode's drain and the gates on NG
- `ctrl_rtl_netlist_failures`: the gate netlist of forcel_ctrl as signoff simulates it gives all 256 codes of S1 S2 TRIM their outputs at full levels (within 10% of a rail) as the mode and trim tables ask (one DC sweep)
- `ctrl_antenna`: nets of the routed decode that break the antenna rule (check_antennas after detailed routing)
- `ctrl_netlist_current`: the committed SPICE netlist of forcel_ctrl equals what flow/netlist_to_spice.py writes from this run's gate netlist (a stale netlist fails)
- `ctrl_netlist_simulated`: the forcel_ctrl subcircuit that signoff simulates in every bench is the one generated from this run's gate netlist
- `model_fo`: the behavioural model's fo against the transistors' (the extracted pole) in each mode, within 1%
- `model_noise`: the model's input-referred noise, 0.25 to 3.25 MHz in mode 1, against the transistors' .noise, within 10%
- `model_irr_spread`: the model's mode-1 image-rejection sigma over 1,000 mismatch draws against that of the bench's own 6 transistor mismatch samples (fixed seeds), within a factor of 2 (6 samples give the transistors' sigma to about +/-30%)
- `model_node_cap_residual`: each node pair's capacitance in the model, its fixed part built from block decks and the netlist, within 1% of the filter's nodecap bench in every mode (worst of 6 pairs x 3 modes)
- `model_fixture_drop`: each large I/Q-error fixture of the model bench lowers the transistors' mode-1 image rejection by at least 2.5 dB, so that a model ignoring errors misses model_agreement's 2 dB
- `trim_fo`: trimmed fo at 27 C and 1.8 V within 1.5% of 1.75, 2.5 and 5 MHz, each mode at its code, at each process corner
- `trim_ratio_mode2`: trimmed fo2/fo1 at 27 C and 1.8 V within 1% of 1.4286
- `trim_ratio_mode3`: trimmed fo3/fo1 at 27 C and 1.8 V within 1% of 2.8571
- `trim_fo_temperature_table`: trimmed fo from -40 to 125 C in 15 C steps at 1.62 and 1.98 V, each code moved by the temperature table's offset for its band, within 2.5% of nominal
- `trim_fo_temperature_plain`: trimmed fo at -40, 27 and 125 C and 1.62 and 1.98 V without the table's offsets, within 8% of nominal
- `trim_codes`: each mode's code at each process corner leaves two steps of range at each end
- `trim_node_match`: each node pair's capacitance per pole and side within 0.5% of the six pairs' mean, each mode at its code
- `trim_image_rejection`: image rejection at -fo, nominal, each mode at its code
- `trim_bank_step_min`: the lone bank's smallest step between neighbouring codes over all 64, against the mean step, in every mode
- `trim_bank_step_max`: the lone bank's largest step between neighbouring codes over all 64, against the mean step, in every mode
- `model_trim_code`: each mode's trim code from the model against a search on transistors, both at the corner's own supply and temperature, within one step

## The behavioural model

forcel/model.py, fitted at each corner by the `model` bench (forcel.modelbench: the cells, the drawn pole and the bank simulated alone, mismatch from the bench's own transistor samples), against the whole filter on transistors in the same run. Each cell is model / transistors.

|  | tt_1v80_27 | ss_1v62_m40 | ff_1v98_125 |
|---|---|---|---|
| mode 1: fo (MHz) | 1.7115 / 1.7100 | 1.3712 / 1.3698 | 2.1434 / 2.1397 |
| mode 1: image rejection (dB) | 21.69 / 21.67 | 21.66 / 21.63 | 21.64 / 21.63 |
| mode 2: fo (MHz) | 2.4467 / 2.4425 | 1.9713 / 1.9683 | 3.0414 / 3.0354 |
| mode 2: image rejection (dB) | 21.67 / 21.65 | 21.66 / 21.62 | 21.60 / 21.59 |
| mode 3: fo (MHz) | 4.9142 / 4.8952 | 4.0268 / 4.0110 | 5.9755 / 5.9553 |
| mode 3: image rejection (dB) | 21.69 / 21.64 | 21.72 / 21.65 | 21.57 / 21.53 |
| mode 1 image rejection with no fixture: the filter as built (dB) | 21.69 / 21.67 | 21.66 / 21.63 | 21.64 / 21.63 |
| mode 1 image rejection with 6.4 pF (40% of a mode-1 pole node) on each side of I node 1 (dB) | 18.48 / 18.48 | 18.90 / 18.89 | 17.97 / 17.97 |
| mode 1 image rejection with 35 uS from Q node 1 into I node 1, cancelling 40% of pole P1's cross pair (dB) | 16.63 / 16.61 | 15.87 / 15.86 | 17.29 / 17.28 |
| mode 1 image rejection with 0.445 pF (3% of a mode-1 bank side) on I node 1's P side alone (dB) | 21.69 / 21.68 | 21.67 / 21.63 | 21.64 / 21.63 |
| mode 1 image rejection under mismatch: sigma (dB), model's draws / transistors' samples | 0.0362 / 0.0335 | 0.0360 / 0.0370 | 0.0355 / 0.0319 |
| noise, 0.25 to 3.25 MHz, mode 1 (uVrms) | 138.2 / 136.5 | 158.1 / 155.1 | 146.4 / 144.4 |
| THD, mode 1, 100 mV peak (dBc) | -67.88 / -68.08 | -75.15 / -76.50 | -68.21 / -68.26 |
| IM3, two tones of 50 mV peak inside the band (dBc) | -46.91 / not run | -39.61 / not run | -53.85 / not run |

The model's image-rejection yield in mode 1 over its mismatch draws (fixed seed): tt_1v80_27: 100.00% of 1000 draws at or above 18 dB, 0.1% quantile 21.57 dB; ss_1v62_m40: 100.00% of 1000 draws at or above 18 dB, 0.1% quantile 21.54 dB; ff_1v98_125: 100.00% of 1000 draws at or above 18 dB, 0.1% quantile 21.52 dB.

### The trim over a spread of parts (the behavioural model)

A figure of the behavioural model, not of transistors: 1000 parts drawn between the three corners' fitted parameters of signoff run `forcel` of 2026-12-25 01:36 UTC, inputs of commit 1fe56d9, as at HEAD (forcel.spread, seed 20261223; the MOS, res and cap draws each normal with the corners at 3 sigma, clipped there, and each part with its own mismatch), each trimmed by forcel.trim's search and choice of codes at 27 C and 1.8 V, then held from -40 to 125 C at 1.8 V with the temperature table (see the design note, The behavioural model).

|  | share of parts | worst part |
|---|---|---|
| trimmed fo within 1.5% and trimmed fo2/fo1, fo3/fo1 within 1%, 27 C and 1.8 V | 100.0% | fo 1.12%, ratio 0.60% |
| fo within 2.5%, -40 to 125 C, 1.8 V, with the table | 98.0% | 2.71% |

## The pole, forcel_pole

The layout core: one complex pole (the I and Q integrating transconductors, their cross-coupling pair and both capacitor banks), drawn, and checked in its own configuration, signoff/forcel_pole.toml. Verdict: **PASS**.

| figure | value |
|---|---|
| `forcel_pole.area_um2` | 204,432.4 |
| `forcel_pole.wiring_fF` | 13,266.3 |

- drc pass: forcel_pole: no violation; note: density rules run only on cells with density = true; note: antenna rules are not run
- lvs pass: forcel_pole: 310 devices and 55 ports match
- pex pass: forcel_pole: 1.327e+04 fF and 0 resistors of wiring in build/signoff/forcel_pole/netlists/forcel_pole.spice; note: wire resistance is extracted only where parasitics = "rc"

| row | limit | unit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_125 | typical (tt_1v80_27) | worst (where) | netlist | status |
|---|---|---|---|---|---|---|---|---|---|
| `pole_gx_over_g` | at least 1.155, at most 1.1783 |  | 1.16718 (5) | 1.16759 (5) | 1.16692 (5) | 1.16713 to 1.16718 | 1.1676 (ss_1v62_m40) | layout | met |

- `pole_gx_over_g`: the drawn pole's cross-coupling over its integrating transconductance, 7/6 within 1% at every corner, in each mode and for each of the two cross pairs

signoff's notes on these rows: decks with kit devices that are in no layout: pole (56); mismatch was not simulated.

![the drawn pole](forcel_pole_layout.png)

The drawn pole, made by `make layout`. *drc, lvs and pex; signoff run `forcel_pole` of 2026-12-25 00:08 UTC.*

## Where the figures come from

Generated by `make datasheet` (forcel/datasheet.py) from `signoff run` of signoff/forcel.toml (2026-12-25 01:36 UTC), signoff/forcel_pole.toml (2026-12-25 00:08 UTC) and signoff/forcel_cross.toml (2026-12-25 01:38 UTC), read from `build/signoff/forcel`, `build/signoff/forcel_pole` and `build/signoff/forcel_cross`; HEAD was 1fe56d9 when it was generated. Every figure is read from those runs, none typed in.

| run | verdict | date (report.json, UTC) | folder | commit |
|---|---|---|---|---|
| `forcel` | OPEN | 2026-12-25 01:36 UTC | `build/signoff/forcel` | inputs as at commit 1fe56d9: its files match the recorded hashes of all 30 inputs that the repository holds; HEAD (1fe56d9) holds the same files; `build/layout/forcel_pole.gds` (not in HEAD's tree) matches the file on disk |
| `forcel_pole` | PASS | 2026-12-25 00:08 UTC | `build/signoff/forcel_pole` | inputs as at commit 1fe56d9: its files match the recorded hashes of all 9 inputs that the repository holds; HEAD (1fe56d9) holds the same files; `build/layout/forcel_pole.gds` (not in HEAD's tree) matches the file on disk |
| `forcel_cross` | OPEN | 2026-12-25 01:38 UTC | `build/signoff/forcel_cross` | inputs as at commit 1fe56d9: its files match the recorded hashes of all 13 inputs that the repository holds; HEAD (1fe56d9) holds the same files; `build/layout/forcel_pole.gds` (not in HEAD's tree) matches the file on disk |

A run's commit is the one whose files match the sha256 hashes that the run recorded in its report.json for its inputs (the decks, the cells' netlists, the drawn GDS): of the newest stretch of such commits on the main line, the first, where the inputs took that state. The GDS is a build product, in no commit. The configuration and the product's Python (the benches' post steps) are not among the recorded inputs.

**Netlist.** values.csv's netlist column reads schematic. The drawn cells simulated from their extraction: `forcel_pole` (a layout key in signoff/forcel.toml, and not among the cells that signoff's notes name as simulated from their netlists). signoff's notes: "forcel_bank: simulated from the SPICE netlist, with no layout extracted"; "forcel_bias, forcel_gm, forcel_gm2, forcel_gm3, forcel_gm4: simulated from the SPICE netlist, with no layout extracted"; "forcel_bias, forcel_gm, forcel_gmx, forcel_bank, forcel_cmfb: simulated from the SPICE netlist, with no layout extracted"; "forcel_bias: simulated from the SPICE netlist, with no layout extracted"; "forcel_ctrl: simulated from the SPICE netlist, with no layout extracted"; "forcel_gm, forcel_bank, forcel_bias, forcel_ctrl, forcel_cmfb and 1 more: simulated from the SPICE netlist, with no layout extracted"; "forcel_gm, forcel_bias, forcel_ctrl, forcel_cmfb, forcel_eq: simulated from the SPICE netlist, with no layout extracted"; "forcel_gm, forcel_gmx, forcel_bank, forcel_cmfb, forcel_bias and 2 more: simulated from the SPICE netlist, with no layout extracted". A mixed run reads `schematic` in the netlist column; `layout` only when every cell is extracted.

**Sources.**

- Electrical characteristics: values.csv of `forcel`, rows `image_rejection`, `fo_ratio_mode2`, `fo_ratio_mode3`, `fo_drift`, `thd`, `noise`, `supply_current`, `current_mode_match`, `fo_ratio_mode2_grid`, `fo_ratio_mode3_grid`; fo and fc from the ac bench's nominal raw files at each corner (as the modes); the trim lines from the trim bench's trim_figures.json at each corner; the ratios at the crossings from values.csv of `forcel_cross`.
- Modes: fo and fc from |H+| of the ac bench's nominal run at each corner (ac_m*_a.raw and _b.raw, forcel.response.fo_fc, as the ac post takes them); nominal values from the design.
- Trim: spec/trim/CORNER/trim_figures.json in `build/signoff/forcel`, written by forcel.trimbench at each of tt_1v80_27, ss_1v62_m40, ff_1v98_125: codes, fo at the codes, the ratios, image rejection, node match, the sweeps over supply and temperature and the curve of fo against code (curve_mhz). The temperature table is forcel.trim.TABLE, the product's constant (make trim-table (the trim bench's table design) at tt_1v80_27 on the extracted pole, 2026-12-23).
- The response curves: the ac bench's nominal run at each corner (ac_m1..3_a.raw and _b.raw: a unit differential source on the I input, then on the Q input; H+ and H- by forcel.response.sequences_from_unit_runs, as the ac post).
- The noise density: the noise bench at each corner (noise.raw, noise_h_a.raw, noise_h_b.raw), as forcel.post's input_noise integrates it.
- The THD spectrum: thd.raw at tt_1v80_27, the last 2 periods on a uniform grid, as forcel.post's thd_dbc takes it.
- fo over supply and temperature: the raw files of the ac bench's 18 grid runs (ac/CORNER_temp_T_vdd_V/ac_m*_{a,b}.raw, fo by forcel.response.fo_fc), not values.csv.
- The mismatch samples: values.csv.
- The behavioural model: the model bench's summary in each corner's folder (spec/model/CORNER/model_figures.json, written by forcel.modelbench).
- The pole: report.json and the tables of `forcel_pole`; its picture is drawn by `make layout`.

<!-- Generated by make datasheet (forcel/datasheet.py): edit the generator, not this file. -->
