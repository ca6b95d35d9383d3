# Forcel

Forcel is a complex (I/Q) gm-C channel filter IP for the low-IF receiver of a wireless microcontroller, built on SKY130 at transistor level. It is a third-order Butterworth leapfrog with three channel modes, centred at 1.75, 2.5 and 5 MHz. The static pins S1 and S2 select the mode by switching capacitors only, so every transconductor keeps its bias in every mode. Its main figure is image rejection, held from 1.62 to 1.98 V and from -40 to 125 C.

```
 INI -2G-> [node 1: P1 + G + G(term) + G(from V2)] -> [node 2: P2a + P2b] -> [node 3: P3 + G(term)] -> OUTI
 INQ -2G-> [          the same, cross-coupled through Gx = 7/6 G at every node          ] -> OUTQ
 S1,S2 -> forcel_ctrl -> banks     forcel_bias -> VBN VBC VBP VCM     forcel_cmfb on each node pair
```

The cells are under `spice/`, one a file: `forcel_gm` (G = 75 uS), `forcel_gmx` (Gx = 7/6 G), `forcel_bank` (grounded MIM banks switched at their bottom plates), `forcel_pole` (one complex pole, the layout core), `forcel_cmfb`, `forcel_bias` (constant-gm, with a start-up that acts at DC), `forcel_ctrl` (the mode decode, kit standard cells) and the top `forcel`.

## Results so far (schematic with estimated wiring, no layout)

Every figure below comes from `signoff run signoff/forcel.toml`, run on 2026-12-22 on the working tree of the commit that adds this table, at the three corners `tt_1v80_27`, `ss_1v62_m40` and `ff_1v98_125`. The verdict is SIGNOFF OPEN: every locked row is met except `model_agreement`, whose model is not built yet.

| figure | worst (where) | range over the run | specification |
|---|---|---|---|
| image rejection, 30 mismatch samples a corner, every mode | 21.64 dB (ff_1v98_125, sample 22) | 21.64 to 22.04 dB | >= 18 dB |
| image rejection over 1.62/1.98 V and -40/27/125 C, every process corner (own row) | 21.33 dB (ff, 125 C, 1.62 V) | 21.33 to 22.02 dB | >= 18 dB |
| fo2/fo1 | 1.4169 (ff_1v98_125) | 1.4169 to 1.4224 | 1.386 to 1.472 |
| fo3/fo1 | 2.7738 (ff_1v98_125) | 2.7738 to 2.8147 | 2.771 to 2.943 |
| fo drift against 27 C, 1.8 V | -5.57 % (ss, 125 C, 1.62 V) | -5.57 to +2.93 % | within +/-12 % |
| supply current, tt, 1.8 V | 1.4245 mA | | <= 2 mA |
| supply current between modes | 0.0049 % (ff_1v98_125) | 0 to 0.0049 % | <= 2 % |
| THD, mode 1, 100 mV peak at fo | -67.63 dBc (tt_1v80_27) | -74.78 to -67.63 dBc | <= -34 (stretch -40) dBc |
| input noise, 0.25 to 3.25 MHz, mode 1 | 152.06 uVrms (ss_1v62_m40) | 134.99 to 152.06 uVrms | <= 200 (stretch 150) uVrms |
| fo against 1.75 / 2.5 / 5 MHz (own row) | +25.06 % (ff_1v98_125) | -22.29 to +25.06 % | own limit +/-30 % |
| start-up from a 1 us VDD ramp: supply current over I_U (own row) | | 339.78 to 342.75 | 317.2 to 362.0 |

The absolute fo follows the res_high_po and MIM corners (both high at ss, both low at ff); the specification bounds the ratios and the drift at each process corner, not the absolute value. What is not met or not built is listed in `signoff/pending` (printed by `make test`): the model-agreement row, the noise stretch at ss_1v62_m40, the thin fo3/fo1 margin at ff, the budgets still missed on the blocks, the drawn core, the model, the logic flow and the datasheet.

## Commands

- `make sim MODE=1 CORNER=ss_1v62_m40` runs the whole I/Q filter on transistors once, nominal, at that mode and corner (about 25 s), and prints fo, fc, image rejection, THD (mode 1) and supply current in a short table. MODE is 1, 2 or 3; CORNER is one of the three above.
- `make test` runs pytest, then `signoff run signoff/forcel.toml`, then prints `signoff/pending`.
- `make blocks` runs the block benches (the design's own evidence) at the three corners.
- `make layout`, `make model` and `make datasheet` are not built yet and say so.

The project needs the `signoff` tool. Its last line is its verdict, and only `SIGNOFF PASS` is signed off.

The design's failures and their fixes are in `doc/failures.md`; every review finding, with the run that answers it, is in `doc/design_review.rst`.
