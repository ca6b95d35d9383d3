# Forcel

Forcel is a complex (I/Q) gm-C channel filter IP for the low-IF receiver of a wireless microcontroller, built on SKY130 at transistor level. It is a third-order Butterworth leapfrog with three channel modes, centred at 1.75, 2.5 and 5 MHz. The static pins S1 and S2 select the mode by switching capacitors only, so every transconductor keeps its bias in every mode. Its main figure is image rejection, held from 1.62 to 1.98 V and from -40 to 125 C.

```
 INI -2G-> [node 1: P1 + G + G(term) + G(from V2)] -> [node 2: P2a + P2b] -> [node 3: P3 + G(term)] -> OUTI
 INQ -2G-> [          the same, cross-coupled through Gx = 7/6 G at every node          ] -> OUTQ
 S1,S2 -> forcel_ctrl -> banks     forcel_bias -> VBN VBC VBP VCM     forcel_cmfb on each node pair
```

The cells are under `spice/`, one a file: `forcel_gm` (G = 75 uS), `forcel_gmx` (Gx = 7/6 G), `forcel_bank` (grounded MIM banks switched at their bottom plates), `forcel_pole` (one complex pole, the layout core, drawn), `forcel_cmfb`, `forcel_bias` (constant-gm, with a start-up that acts at DC), `forcel_ctrl` (the mode decode, kit standard cells) and the top `forcel`.

## Results

Every figure below comes from `make test` (`signoff run signoff/forcel_pole.toml`, then `signoff run signoff/forcel.toml`) of 2026-12-22 on commit 4aed768 (the circuit, benches and configurations as they stand here; later commits changed only docs, comments, `make sim`'s report, the post steps' code without changing a figure, and the layout script without changing its extraction), at the three corners `tt_1v80_27`, `ss_1v62_m40` and `ff_1v98_125`.

**Which netlist.** The pole, `forcel_pole`, is drawn (`make layout`), and every filter bench simulates its C-only extraction through its `layout` key in `signoff/forcel.toml`; the other cells (`forcel_gm` outside the poles, `forcel_cmfb`, `forcel_bias`, `forcel_ctrl`) run on their schematics, with estimated wiring between the poles. signoff's `values.csv` writes `schematic` in its `netlist` column for such a mixed run (it writes `layout` only when every cell is extracted), and its note names the cells simulated from their SPICE netlists: `forcel_gm, forcel_bank, forcel_bias, forcel_ctrl, forcel_cmfb`. So every figure of the filter below ran on the extracted pole; only the noise line also gives the schematic figure, from `signoff sim signoff/forcel.toml noise --schematic`.

The drawn pole: SIGNOFF PASS. drc (the kit's KLayout deck and Magic's full rules), lvs and pex pass; 264.7 x 451.1 um (119,395 um2), 7,104 fF of wiring; its own row, Gx/G of the drawn pole, reads 1.1669 to 1.1676 (7/6 within 1%: 1.155 to 1.1783).

![the drawn pole](doc/forcel_pole_layout.png)

The filter: SIGNOFF OPEN. Every locked row is met except `model_agreement`, whose model is not built yet; the own row on fo3/fo1 within 1% over the grid is missed and listed.

| figure | worst (where) | range over the run | specification |
|---|---|---|---|
| image rejection, 30 mismatch samples a corner, every mode | 21.53 dB (ff_1v98_125, sample 19) | 21.53 to 21.81 dB | >= 18 dB |
| image rejection over 1.62/1.98 V and -40/27/125 C, every process corner (own row) | 21.20 dB (ff, 125 C, 1.62 V) | 21.20 to 21.81 dB | >= 18 dB |
| fo2/fo1 | 1.4188 (ff_1v98_125) | 1.4188 to 1.4291 | 1.386 to 1.472 |
| fo3/fo1 | 2.8104 (ff_1v98_125) | 2.8104 to 2.8993 | 2.771 to 2.943 |
| fo2/fo1 over the grid (own row, 1%) | 1.4175 (ff, 125 C, 1.62 V) | 1.4175 to 1.4307 | own 1.4143 to 1.4429 |
| fo3/fo1 over the grid (own row, 1%) | 2.8074 (ff, 125 C, 1.62 V): missed | 2.8074 to 2.9007 | own 2.8286 to 2.8857 |
| node capacitances matched (own row, nodecap bench) | 0.462 % (ff_1v98_125) | 0.029 to 0.462 % | own <= 0.5 % |
| fo drift against 27 C, 1.8 V | -5.27 % (tt, 125 C, 1.62 V) | -5.27 to +2.71 % | within +/-12 % |
| supply current, tt, 1.8 V | 1.4217 mA | | <= 2 mA |
| supply current between modes | 0.0002 % (ff_1v98_125) | 0 to 0.0002 % | <= 2 % |
| THD, mode 1, 100 mV peak at fo | -68.02 dBc (tt_1v80_27) | -76.21 to -68.02 dBc | <= -34 (stretch -40) dBc |
| input noise, 0.25 to 3.25 MHz, mode 1, extracted pole | 156.58 uVrms (ss_1v62_m40) | 136.61 (tt) / 156.58 (ss) / 144.33 (ff) | <= 200 (stretch 150) uVrms |
| the same on the schematic (`signoff sim ... noise --schematic`) | 145.64 uVrms (ff_1v98_125) | 133.96 (tt) / 143.32 (ss) / 145.64 (ff) | |
| fo against 1.75 / 2.5 / 5 MHz (own row) | +22.24 % (ff_1v98_125) | -22.24 to +22.24 % | own limit +/-30 % |
| start-up, 1 us and 1 ms VDD ramps: supply current over I_U (own rows) | | 338.54 to 342.53 | 317.2 to 362.0 |
| start-up inrush peak over idle, 1 us / 1 ms ramp (own rows) | 1.18 (ss_1v62_m40) / 1.00 | 1.10 to 1.18 / 1.00 | own <= 2 |
| start-up settling within 1%, 1 us / 1 ms ramp (own rows) | 14.0 us / 959 us (ss_1v62_m40) | 9.5 to 14.0 / 931 to 959 us | own <= 20 / 1020 us |

The absolute fo follows the res_high_po and MIM corners (both high at ss, both low at ff); the specification bounds the ratios and the drift at each process corner, not the absolute value. The trims (the bank's Ca and the top's trim capacitors) are set on the extracted pole, so the schematic alone, without the drawn wiring, runs fo3/fo1 about 8% high. What is not met or not built is listed in `signoff/pending` (printed by `make test`), each with its best figure: the model-agreement row, the fo3/fo1 grid row, the noise stretch at ss_1v62_m40, the transconductor budgets at 1.62 V and 125 C, the bias current at ff, the pole's area against the plan, the model, the logic flow and the datasheet.

## Commands

- `make sim MODE=1 CORNER=ss_1v62_m40` runs the whole I/Q filter on transistors once, nominal, at that mode and corner, on the extracted pole (about 50 s on this machine, after `make layout`), and prints fo, fc, image rejection, THD (mode 1) and supply current in a short table, with the netlist it ran on. MODE is 1, 2 or 3; CORNER is one of the three above.
- `make layout` draws the pole with Magic and the kit's device generators (`layout/forcel_pole.tcl`, with its two blocks `layout/forcel_pole_gm.tcl` and `layout/forcel_pole_bank.tcl`), runs signoff's drc, lvs and pex on it, prints its area and wiring capacitance, extracts it into `build/extracted/forcel_pole.spice` and redraws `doc/forcel_pole_layout.png`. No GDS is committed: `make sim` and `make test` build the layout first (once, then reused while its sources are unchanged).
- `make test` runs pytest and `make layout`, then `signoff run signoff/forcel_pole.toml` and `signoff run signoff/forcel.toml`, then prints `signoff/pending`.
- `make blocks` runs the block benches (the design's own evidence) at the three corners.
- `make model` and `make datasheet` are not built yet and say so.

The machine needs ngspice, Magic, Netgen, KLayout (with its Python module, `$PYTHON_EXE`) and the SKY130 kit under `$PDK_ROOT`; `.ci/run` checks for them.

The project needs the `signoff` tool. Its last line is its verdict, and only `SIGNOFF PASS` is signed off.

The design's failures and their fixes are in `doc/failures.md`; every review finding, with the run that answers it, is in `doc/design_review.rst`.
