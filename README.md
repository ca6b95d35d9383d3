# Forcel

Forcel is a complex (I/Q) gm-C channel filter IP for the low-IF receiver of a wireless microcontroller, built on SKY130 at transistor level. It is a third-order Butterworth leapfrog with three channel modes, centred at 1.75, 2.5 and 5 MHz. The static pins S1 and S2 select the mode by switching capacitors only, so every transconductor keeps its bias in every mode. Its main figure is image rejection, held from 1.62 to 1.98 V and from -40 to 125 C. A six-bit capacitor trim, TRIM5 to TRIM0, sets absolute fo: each part is trimmed once at 27 C and 1.8 V with one code a mode, and a fixed table of code offsets by temperature band holds it over temperature; code 29 is the untrimmed part.

```
 INI -2G-> [node 1: P1 + G + G(term) + G(from V2)] -> [node 2: P2a + P2b] -> [node 3: P3 + G(term)] -> OUTI
 INQ -2G-> [          the same, cross-coupled through Gx = 7/6 G at every node          ] -> OUTQ
 S1,S2,TRIM5..0 -> forcel_ctrl -> banks and trim arrays     forcel_bias -> VBN VBC VBP VCM     forcel_cmfb on each node pair
```

The cells are under `spice/`, one a file: `forcel_gm` (G = 75 uS), `forcel_gmx` (Gx = 7/6 G), `forcel_bank` (grounded MIM banks switched at their bottom plates, each side with a six-bit trim array), `forcel_pole` (one complex pole, the layout core, drawn), `forcel_eq` (node 2's matching capacitance, MOS gate capacitance), `forcel_cmfb`, `forcel_bias` (constant-gm, with a start-up that acts at DC), `forcel_ctrl` (the mode and trim decode: `rtl/forcel_ctrl.sv` through the OpenROAD flow on sky130hd, its gate netlist written as SPICE of kit cells) and the top `forcel`. The behavioural model is `forcel/model.py`; the trim's search, choice of codes and temperature table are `forcel/trim.py`. The design itself, in the project's own words, is `doc/design.md`.

## Results

Every figure below comes from `make test` (`signoff run signoff/forcel_pole.toml`, then `signoff run -j 7 signoff/forcel.toml`), as `.ci/run` ran it on a clean clone of commit 060f388 on 2026-12-23 with an empty HOME (47 min), at the three corners `tt_1v80_27`, `ss_1v62_m40` and `ff_1v98_125`. The table between the markers is generated from that run by `make datasheet`, which also writes `doc/datasheet.md` (electrical characteristics, pins, modes, the trim, every row at every corner, the mismatch samples, the behavioural model beside the transistors, and the curves).

**Since that run** the bank was drawn again with its I and Q sides alike, node 2's matching capacitance became `forcel_eq` (MOS gate capacitance), the bases of Ca, Cb and Cc were set again, the decks start their operating points from design values, and the model takes its trim steps from the drawn pole. The table below is not yet regenerated from a whole run of the new tree; single-bench runs of it (2026-12-23) read node match 0.019 / 0.069 / 0.095% untrimmed and 0.024 / 0.089 / 0.047% at the trim codes (tt / ss / ff), fo2/fo1 1.4172 to 1.4375 over the grid, the model's trim code within one step at the three corners, and image rejection 21.13 dB or more over the grid (ac bench with the grid and 2 samples, trim and model benches); `signoff/pending` holds what is missed, each with its figure.

**Which netlist.** The pole, `forcel_pole`, is drawn (`make layout`), and every filter bench simulates its C-only extraction through its `layout` key in `signoff/forcel.toml`; the other cells (`forcel_gm` outside the poles, `forcel_cmfb`, `forcel_bias`, and `forcel_ctrl` as the flow's gate netlist) run on their SPICE netlists, with estimated wiring between the poles. signoff's `values.csv` writes `schematic` in its `netlist` column for such a mixed run (it writes `layout` only when every cell is extracted), and the tables repeat it ("met on the schematic"); its notes name the cells simulated from their SPICE netlists. So every figure of the filter below ran on the extracted pole.

The drawn pole, now with its six-bit trim arrays: SIGNOFF PASS. drc (the kit's KLayout deck and Magic's full rules), lvs and pex pass; 264.7 x 772.4 um (204,432 um2), 13,166 fF of wiring (make layout, 2026-12-23); its own row, Gx/G of the drawn pole, is in the table below.

![the drawn pole](doc/forcel_pole_layout.png)

The filter: SIGNOFF OPEN. Every locked row is met: image rejection 21.46 dB worst over 30 samples a corner, `model_agreement` within 0.042 dB (with two bench fixtures that take the transistors 2.7 to 5.8 dB lower), the CM loops' phase margin, start-up, and the decode's bench and flow with its 5% derate. The trim rows are met at the three process corners: codes 10 (ss), 27 (tt) and 52 to 53 (ff) at 27 C and 1.8 V, trimmed fo within 0.47% of nominal, trimmed fo2/fo1 and fo3/fo1 within 0.53%, fo within 1.98% of nominal from -40 to 125 C at 1.62 and 1.98 V with the temperature table (5.73% without it), image rejection 21.61 dB or more at the codes. Four planted faults are caught (the start-up removed, a decode slip, the Q input unit's pins swapped, a trim unit drawn short). Missed and listed in `signoff/pending`, each with its cause: the untrimmed fo2/fo1 and fo3/fo1 within 1% over the grid, node match within 0.5% untrimmed and at the trim codes at ss and ff (0.729% and 0.759% worst: the drawn bank's I/Q asymmetry), and the model's trim code at ff (2 steps in mode 3).

<!-- results: generated by make datasheet (forcel/datasheet.py); edit the generator -->
From signoff run `forcel` of 2026-12-23 05:23 UTC, inputs of commit c59b06b, as at HEAD, verdict OPEN (the drawn forcel_pole from its extraction, the other cells from their schematics); and signoff run `forcel_pole` of 2026-12-23 04:38 UTC, inputs of commit 0333379, as at HEAD, verdict PASS (the drawn pole: area_um2 204,432, wiring_fF 13,166). Each corner's cell is its worst value (the count of values in brackets). The datasheet (doc/datasheet.md) has each row's words, the typical figures and the curves.

| row | limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_125 | worst (where) | status |
|---|---|---|---|---|---|---|
| `image_rejection` (specification) | at least 18 dB | 21.552 (89) | 21.523 (89) | 21.457 (90) | 21.457 dB (ff_1v98_125 sample 17) | met on the schematic |
| `fo_ratio_mode2` (specification) | at least 1.386, at most 1.472 | 1.42061 | 1.42775 | 1.41105 | 1.411 (ff_1v98_125) | met on the schematic |
| `fo_ratio_mode3` (specification) | at least 2.771, at most 2.943 | 2.86535 | 2.92422 | 2.79041 | 2.9242 (ss_1v62_m40) | met on the schematic |
| `fo_drift` (specification) | at least -12, at most 12 % | -5.617 (18) | -5.635 (18) | -5.593 (18) | -5.635 % (ss_1v62_m40 temp=125 vdd=1.62) | met on the schematic |
| `current_mode_match` (specification) | at most 2 % | 0.0 | 0.0 | 0.0005 | 0.0005 % (ff_1v98_125) | met on the schematic |
| `thd` (specification) | at most -34 dBc | -67.889 (2) | -75.982 (2) | -68.144 (2) | -67.889 dBc (tt_1v80_27) | met on the schematic |
| `thd_stretch` (stretch) | at most -40 dBc | -67.889 (2) | -75.982 (2) | -68.144 (2) | -67.889 dBc (tt_1v80_27) | met on the schematic (stretch) |
| `noise` (specification) | at most 200 uVrms | 136.429 | 155.285 | 144.397 | 155.28 uVrms (ss_1v62_m40) | met on the schematic |
| `noise_stretch` (stretch) | at most 150 uVrms | 136.429 | 155.285 | 144.397 | 155.28 uVrms (ss_1v62_m40) | missed on the schematic (stretch) |
| `supply_current` (specification) | at most 2 mA | 1.42169 | not judged here | not judged here | 1.4217 mA (tt_1v80_27) | met on the schematic |
| `model_agreement` (specification) | at least -2, at most 2 dB | 0.032 (4) | 0.042 (4) | 0.034 (4) | 0.042 dB (ss_1v62_m40) | met on the schematic |
| `main_function_typical` (specification) | at least 18 dB | 21.64 (3) | not judged here | not judged here | 21.64 dB (tt_1v80_27) | met on the schematic |
| `cm_loop_phase_margin` (specification) | at least 45 deg | 50.9465 (27) | 59.4098 (27) | 46.1586 (27) | 46.159 deg (ff_1v98_125) | met on the schematic |
| `startup_alive` (specification) | at least 250, at most 450 | 341.156 | 338.535 | 342.547 | 338.54 (ss_1v62_m40) | met on the schematic |
| `startup_alive_slow` (specification) | at least 250, at most 450 | 341.145 | 338.535 | 342.55 | 338.54 (ss_1v62_m40) | met on the schematic |
| `logic_bench_failures` (specification) | at most 0 | 0.0 | not judged here | not judged here | 0 (tt_1v80_27) | met on the schematic |
| `logic_setup_slack` (specification) | at least 0 ns | 6.2584 | not judged here | not judged here | 6.2584 ns (tt_1v80_27) | met on the schematic |
| `logic_hold_slack` (specification) | at least 0 ns | 2.3591 | not judged here | not judged here | 2.3591 ns (tt_1v80_27) | met on the schematic |
| `logic_route_violations` (specification) | at most 0 | 0.0 | not judged here | not judged here | 0 (tt_1v80_27) | met on the schematic |
| `fo_absolute` (own) | at least -30, at most 30 % | -2.826 (3) | -21.86 (3) | 22.432 (3) | 22.432 % (ff_1v98_125) | met on the schematic |
| `image_rejection_supply_temp` (own) | at least 18 dB | 21.268 (18) | 21.32 (18) | 21.15 (18) | 21.15 dB (ff_1v98_125 temp=125 vdd=1.62) | met on the schematic |
| `fo_ratio_mode2_grid` (own) | at least 1.4143, at most 1.4429 | 1.41752 (6) | 1.42367 (6) | 1.41033 (6) | 1.4103 (ff_1v98_125 temp=125 vdd=1.62) | missed on the schematic |
| `fo_ratio_mode3_grid` (own) | at least 2.8286, at most 2.8857 | 2.87599 (6) | 2.92821 (6) | 2.78576 (6) | 2.7858 (ff_1v98_125 temp=125 vdd=1.62) | missed on the schematic |
| `node_cap_match` (own) | at most 0.5 % | 0.349 (3) | 0.64 (3) | 0.729 (3) | 0.729 % (ff_1v98_125) | missed on the schematic |
| `startup` (own) | at least 317.2, at most 362 | 341.156 | 338.535 | 342.547 | 342.55 (ff_1v98_125) | met on the schematic |
| `startup_common_mode` (own) | at most 20 mV | 0.044 | 0.045 | 0.136 | 0.136 mV (ff_1v98_125) | met on the schematic |
| `startup_peak` (own) | at most 2 | 1.1263 | 1.1825 | 1.1011 | 1.1825 (ss_1v62_m40) | met on the schematic |
| `startup_settle` (own) | at most 20 us | 11.749 | 14.108 | 9.589 | 14.108 us (ss_1v62_m40) | met on the schematic |
| `startup_slow` (own) | at least 317.2, at most 362 | 341.145 | 338.535 | 342.55 | 342.55 (ff_1v98_125) | met on the schematic |
| `startup_slow_common_mode` (own) | at most 20 mV | 0.044 | 0.045 | 0.136 | 0.136 mV (ff_1v98_125) | met on the schematic |
| `startup_slow_peak` (own) | at most 2 | 1.0 | 1.0 | 1.0 | 1 (tt_1v80_27) | met on the schematic |
| `startup_slow_settle` (own) | at most 1020 us | 946.872 | 958.691 | 930.625 | 958.69 us (ss_1v62_m40) | met on the schematic |
| `bias_vcm_loop_phase_margin` (own) | at least 45 deg | 74.891 | 75.6172 | 74.9404 | 74.891 deg (tt_1v80_27) | met on the schematic |
| `bias_vbc_loop_phase_margin` (own) | at least 45 deg | 91.8331 | 97.3971 | 91.548 | 91.548 deg (ff_1v98_125) | met on the schematic |
| `bias_core_loop_phase_margin` (own) | at least 45 deg | 98.6374 | 101.914 | 97.0966 | 97.097 deg (ff_1v98_125) | met on the schematic |
| `ctrl_rtl_netlist_failures` (own) | at most 0 | 0.0 | not judged here | not judged here | 0 (tt_1v80_27) | met on the schematic |
| `ctrl_antenna` (own) | at most 0 | 0.0 | not judged here | not judged here | 0 (tt_1v80_27) | met on the schematic |
| `ctrl_netlist_current` (own) | at most 0 | 0.0 | not judged here | not judged here | 0 (tt_1v80_27) | met on the schematic |
| `ctrl_netlist_simulated` (own) | at most 0 | 0.0 | not judged here | not judged here | 0 (tt_1v80_27) | met on the schematic |
| `model_fo` (own) | at least -1, at most 1 % | 0.2582 (3) | 0.24 (3) | 0.3258 (3) | 0.3258 % (ff_1v98_125) | met on the schematic |
| `model_noise` (own) | at least -10, at most 10 % | 0.859 | 1.789 | 0.803 | 1.789 % (ss_1v62_m40) | met on the schematic |
| `model_irr_spread` (own) | at least 0.5, at most 2 | 0.694 | 0.68 | 0.674 | 0.674 (ff_1v98_125) | met on the schematic |
| `model_node_cap_residual` (own) | at most 1 % | 0.254 | 0.278 | 0.3222 | 0.3222 % (ff_1v98_125) | met on the schematic |
| `model_fixture_drop` (own) | at least 2.5 dB | 3.216 (2) | 2.748 (2) | 3.681 (2) | 2.748 dB (ss_1v62_m40) | met on the schematic |
| `trim_fo` (own) | at least -1.5, at most 1.5 % | -0.474 (3) | 0.304 (3) | 0.197 (3) | -0.474 % (tt_1v80_27) | met on the schematic |
| `trim_ratio_mode2` (own) | at least 1.4143, at most 1.4429 | 1.42125 | 1.42098 | 1.42679 | 1.421 (ss_1v62_m40) | met on the schematic |
| `trim_ratio_mode3` (own) | at least 2.8286, at most 2.8857 | 2.86154 | 2.85538 | 2.8605 | 2.8615 (tt_1v80_27) | met on the schematic |
| `trim_fo_temperature_table` (own) | at least -2.5, at most 2.5 % | -1.589 (6) | 1.84 (6) | 1.975 (6) | 1.975 % (ff_1v98_125) | met on the schematic |
| `trim_fo_temperature_plain` (own) | at least -8, at most 8 % | -5.509 (6) | -5.732 (6) | -5.096 (6) | -5.732 % (ss_1v62_m40) | met on the schematic |
| `trim_codes` (own) | at least 2, at most 61 | 27.0 | 10.0 | 53.0 (2) | 10 (ss_1v62_m40) | met on the schematic |
| `trim_node_match` (own) | at most 0.5 % | 0.359 (3) | 0.759 (3) | 0.522 (3) | 0.759 % (ss_1v62_m40) | missed on the schematic |
| `trim_image_rejection` (own) | at least 18 dB | 21.639 (3) | 21.609 (3) | 21.657 (3) | 21.609 dB (ss_1v62_m40) | met on the schematic |
| `trim_bank_step_min` (own) | at least 0.5 | 0.99520221 (3) | 0.93617456 (3) | 0.97381808 (3) | 0.93617 (ss_1v62_m40) | met on the schematic |
| `trim_bank_step_max` (own) | at most 1.5 | 1.0159074 (3) | 1.0170998 (3) | 1.0951686 (3) | 1.0952 (ff_1v98_125) | met on the schematic |
| `model_trim_code` (own) | at least -1, at most 1 | -1.0 (2) | -1.0 (2) | 2.0 (3) | 2 (ff_1v98_125) | missed on the schematic |
| `pole_gx_over_g` (the pole's own) | at least 1.155, at most 1.1783 | 1.1672 (6) | 1.16759 (5) | 1.16696 (4) | 1.1676 (ss_1v62_m40) | met |
<!-- end of the generated results -->

The untrimmed fo follows the res_high_po and MIM corners (both high at ss, both low at ff): -22% at ss_1v62_m40 and +22% at ff_1v98_125 in mode 1; the trim brings it within 0.5% at 27 C and 1.8 V. The trims (the bank's Ca base and the top's node-matching capacitors) are set on the extracted pole, so the schematic alone, without the drawn wiring, runs fo3/fo1 high. What is not met is listed in `signoff/pending` (printed by `make test`), each with its best figure: the rows above, the noise stretch at ss_1v62_m40, the transconductor budgets at 1.62 V and 125 C, the bias current at ff, the pole's area against its estimate and `make sim`'s time.

## Commands

- `make sim MODE=1 CORNER=ss_1v62_m40` runs the whole I/Q filter on transistors once, nominal, at that mode and corner, on the extracted pole (after `make layout`), and prints fo, fc, image rejection, THD (mode 1) and supply current in a short table, with the netlist, the trim code and the operating points' Newton iterations it ran on. It runs the acmode bench (the ac bench's two runs in that mode alone) and, in mode 1, the thd bench, and takes the supply current from acmode's operating point; the current bench's transient from a VDD ramp and the spread of the current between modes are `make test`'s. MODE is 1, 2 or 3; CORNER is one of the three above; `TRIM=0..63` sets the trim code (29, the untrimmed part, by default).
- `make trim CORNER=ss_1v62_m40` runs the trim bench at that process corner (`signoff sim signoff/forcel.toml trim`): it finds each mode's code at 27 C and 1.8 V by successive approximation over the six bits, then holds the codes from -40 to 125 C at 1.62 and 1.98 V with the temperature table's offsets and without them, and prints the codes, the trimmed fo and ratios, image rejection and node match at the codes, and the worst fo error over temperature. `make trim-table` designs the table's offsets at tt (they go into `forcel/trim.py` by hand, with the run that made them).
- `make layout` draws the pole with Magic and the kit's device generators (`layout/forcel_pole.tcl`, with its two blocks `layout/forcel_pole_gm.tcl` and `layout/forcel_pole_bank.tcl`), runs signoff's drc, lvs and pex on it, prints its area and wiring capacitance, extracts it into `build/extracted/forcel_pole.spice` and redraws `doc/forcel_pole_layout.png`. No GDS is committed: `make sim` and `make test` build the layout first (once, then reused while its sources are unchanged).
- `make test` runs pytest and `make layout`, then `signoff run signoff/forcel_pole.toml` and `signoff run -j JOBS signoff/forcel.toml`, then prints `signoff/pending`. JOBS and the command benches' ngspice slots come from the machine's memory and cores at 1,700 MB a whole-filter run (the ac bench's `ngspice_peak_mb`): 8 jobs and 5 slots on 24 GB and 8 cores.
- `make blocks` runs the block benches (the design's own evidence) at the three corners.
- `make model CORNER=tt_1v80_27` runs the model bench at that corner (`signoff sim signoff/forcel.toml model`, about 8 min, after `make layout`): block simulations of every cell and of the drawn pole, the fit of `forcel/model.py`, and the whole filter on transistors; it prints the model's fo, fc, image rejection, yield over 1,000 mismatch draws, THD, IM3 and noise beside the transistors' figures, each mode's trim code from the model beside a search on transistors, and writes the fitted parameters to `build/model/forcel_model_CORNER.json` (generated; its provenance names the run). `python3 -m forcel.model FILE` prints the model's figures from such a file.
- `make ctrl` runs the mode and trim decode's RTL bench (Icarus and Verilator, all 256 codes of S1 S2 TRIM) and its OpenROAD flow on sky130hd with a 5% timing derate (about a minute), prints its slack, DRC and antenna figures, and checks that `spice/forcel_ctrl.spice` (generated from the flow's gate netlist by `flow/netlist_to_spice.py`) is current; `make ctrl CTRL_WRITE=1` writes it.
- `make datasheet` builds `doc/datasheet.md`, its plots `doc/datasheet_*.png` and the results table above from the last `make test` run (it runs no simulation, and names the run and the commit whose files it matches).

The machine needs ngspice, Magic, Netgen, KLayout (with its Python module, `$PYTHON_EXE`), Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`) and the SKY130 kit under `$PDK_ROOT`, and Python with numpy, pytest and matplotlib; `.ci/run` installs the Python packages and checks for the rest.

The project needs the `signoff` tool. Its last line is its verdict, and only `SIGNOFF PASS` is signed off.

The design's failures and their fixes are in `doc/failures.md`; every review finding, with the run that answers it, is in `doc/design_review.rst`.
