# Forcel

Forcel is a complex (I/Q) gm-C channel filter IP for the low-IF receiver of a wireless microcontroller, built on SKY130 at transistor level. It is a third-order Butterworth leapfrog with three channel modes: 1.75, 2.5 and 5 MHz. The static pins S1 and S2 select the mode by switching capacitors only.

```
 INI -2G-> [node 1: P1 + G + G(term) + G(from V2)] -> [node 2: P2a + P2b] -> [node 3: P3 + G(term)] -> OUTI
 INQ -2G-> [          the same, cross-coupled through Gx = 7/6 G at every node          ] -> OUTQ
 S1,S2 -> forcel_ctrl -> banks     forcel_bias -> VBN VBC VBP VCM     forcel_cmfb on each node pair
```

## Results so far (schematic with estimated wiring, no layout)

All figures below come from `signoff sim signoff/forcel.toml ac --corner tt_1v80_27`, run on 2026-12-22 on the working tree of the first-cut commit.

| figure | mode 1 / 2 / 3 | specification |
|---|---|---|
| image rejection, nominal, tt | 21.78 to 21.88 dB | >= 18 dB |
| image rejection, tt, -40 to 125 C, 1.62 to 1.98 V | 21.40 to 21.92 dB | >= 18 dB |
| fo2/fo1, fo3/fo1, tt | 1.420, 2.798 | 1.386 to 1.472, 2.771 to 2.943 |
| fo against nominal, tt | -4.0 to -2.0 % | own row, within 30 % |

Not measured yet: the other corners, mismatch, drift, current, THD and noise. At tt, 9 of the 30 mismatch samples fail the common-mode check. All of this is listed in `signoff/pending`.

## Commands

- `make sim MODE=1 CORNER=ss_1v62_m40` runs the whole I/Q filter on transistors. It prints fo, fc, image rejection, THD (in mode 1) and supply current.
- `make test` runs pytest, then `signoff run signoff/forcel.toml`, then prints `signoff/pending`.

The project needs the `signoff` tool. Its last line is its verdict, and only `SIGNOFF PASS` is signed off.
