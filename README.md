# Forcel

Forcel is a complex (I/Q) gm-C channel filter IP for the low-IF receiver of a wireless microcontroller, built on SKY130 at transistor level. It is a third-order Butterworth leapfrog with three channel modes, centred at 1.75, 2.5 and 5 MHz. The static pins S1 and S2 select the mode by switching capacitors only, so every transconductor keeps its bias in every mode. Its main figure is image rejection, held from 1.62 to 1.98 V and from -40 to 125 C. A six-bit capacitor trim, TRIM5 to TRIM0, sets absolute fo: each part is trimmed once at 27 C and 1.8 V with one code a mode, and a fixed table of code offsets by temperature band holds it over temperature; code 29 is the untrimmed part.

```
 INI -2G-> [node 1: P1 + G + G(term) + G(from V2)] -> [node 2: P2a + P2b] -> [node 3: P3 + G(term)] -> OUTI
 INQ -2G-> [          the same, cross-coupled through Gx = 7/6 G at every node          ] -> OUTQ
 S1,S2,TRIM5..0 -> forcel_ctrl -> banks and trim arrays     forcel_bias -> VBN VBC VBP VCM     forcel_cmfb on each node pair
```

The cells are under `spice/`, one a file: `forcel_gm` (G = 75 uS), `forcel_gmx` (Gx = 7/6 G), `forcel_gm2`, `forcel_gm3` and `forcel_gm4` (2/12, 3/12 and 4/12 G, the fifth-order ladder's scaled cells; no top uses them yet), `forcel_bank` (grounded MIM banks switched at their bottom plates, each side with a six-bit trim array), `forcel_pole` (one complex pole, the layout core, drawn), `forcel_eq` (node 2's matching capacitance, MOS gate capacitance), `forcel_cmfb`, `forcel_bias` (constant-gm, with a start-up that acts at DC), `forcel_ctrl` (the mode and trim decode: `rtl/forcel_ctrl.sv` through the OpenROAD flow on sky130hd, its gate netlist written as SPICE of kit cells) and the top `forcel`, whose xschem symbol `xschem/forcel.sym` places it in a system schematic with its pins in the subcircuit's order (a test netlists a schematic that places it). The behavioural model is `forcel/model.py`; the trim's search, choice of codes and temperature table are `forcel/trim.py`. The design itself, in the project's own words, is `doc/design.md`.

## Results

Every figure below comes from `make test` (`signoff run signoff/forcel_pole.toml`, then `signoff run -j 8 signoff/forcel.toml` and `signoff run -j 8 signoff/forcel_cross.toml`), as `.ci/run` ran it on a clean clone of commit 1fe56d9 on 2026-12-25 with an empty HOME (95 min 51 s, 8 signoff jobs and 5 command-bench slots), at the three corners `tt_1v80_27`, `ss_1v62_m40` and `ff_1v98_125`. The table between the markers is generated from that run by `make datasheet`, which also writes `doc/datasheet.md` (electrical characteristics, pins, modes, the trim, every row at every corner, the mismatch samples, the behavioural model beside the transistors, and the curves).

**Which netlist.** The pole, `forcel_pole`, is drawn (`make layout`), and every filter bench simulates its C-only extraction through its `layout` key in `signoff/forcel.toml`; the other cells (`forcel_gm` outside the poles, `forcel_cmfb`, `forcel_bias`, and `forcel_ctrl` as the flow's gate netlist) run on their SPICE netlists, with estimated wiring between the poles. signoff's `values.csv` writes `schematic` in its `netlist` column for such a mixed run (it writes `layout` only when every cell is extracted), and the tables repeat it ("met on the schematic"); its notes name the cells simulated from their SPICE netlists. So every figure of the filter below ran on the extracted pole.

The drawn pole, now with its six-bit trim arrays: SIGNOFF PASS. drc (the kit's KLayout deck and Magic's full rules), lvs and pex pass; 264.7 x 772.4 um (204,432 um2), 13,266 fF of wiring (make layout in the clean-clone .ci/run of 1fe56d9); its own row, Gx/G of the drawn pole, is in the table below.

![the drawn pole](doc/forcel_pole_layout.png)

The filter: SIGNOFF OPEN. Every locked row is met: image rejection 21.47 dB worst over 30 samples a corner, `model_agreement` within 0.031 dB (with two bench fixtures that take the transistors 2.7 dB or more lower), the CM loops' phase margin, start-up, and the decode's bench and flow with its 5% derate. Node match is within 0.081% untrimmed and 0.081% at the trim codes, and fo2/fo1 within 1% over every corner and grid point (the bank drawn with its I and Q sides alike). The trim rows are met at the three process corners: codes 10 (ss), 27 (tt) and 52 to 53 (ff) at 27 C and 1.8 V, trimmed fo within 0.72% of nominal, trimmed fo2/fo1 and fo3/fo1 within 0.30%, fo within 2.34% of nominal from -40 to 125 C at 1.62 and 1.98 V with the temperature table (5.40% without it), image rejection 21.62 dB or more at the codes; the model's trim code is within one step of the transistors' at every corner. Four planted faults are caught (the start-up removed, a decode slip, the Q input unit's pins swapped, a trim unit drawn short). Missed and listed in `signoff/pending`, each with its cause and attempts: the untrimmed fo3/fo1 within 1% over the grid, the noise stretch at ss_1v62_m40, and the operating points' Newton count (direct Newton converges at 27 C and 125 C at nominal, but not at -40 C nor in about half the ff mismatch samples, which fall back to gmin stepping), `make sim`'s 30 s (63 s at ss_1v62_m40 in mode 1 on this run's clone) and CI's 30 min (this run, 96 min).

<!-- results: generated by make datasheet (forcel/datasheet.py); edit the generator -->
From signoff run `forcel` of 2026-12-25 01:36 UTC, inputs of commit 1fe56d9, as at HEAD, verdict OPEN (the drawn forcel_pole from its extraction, the other cells from their schematics); and signoff run `forcel_pole` of 2026-12-25 00:08 UTC, inputs of commit 1fe56d9, as at HEAD, verdict PASS (the drawn pole: area_um2 204,432, wiring_fF 13,266); and signoff run `forcel_cross` of 2026-12-25 01:38 UTC, inputs of commit 1fe56d9, as at HEAD, verdict OPEN (the crossings of passives against transistors, in the worst column). Each corner's cell is its worst value (the count of values in brackets). The datasheet (doc/datasheet.md) has each row's words, the typical figures and the curves.

| row | limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_125 | worst (where) | status |
|---|---|---|---|---|---|---|
| `image_rejection` (specification) | at least 18 dB | 21.578 (86) | 21.552 (90) | 21.468 (90) | 21.468 dB (ff_1v98_125 sample 16) | met on the schematic |
| `fo_ratio_mode2` (specification) | at least 1.386, at most 1.472 | 1.4283 | 1.43692 | 1.41862 | 1.4186 (ff_1v98_125) | met on the schematic |
| `fo_ratio_mode3` (specification) | at least 2.771, at most 2.943 | 2.8626 | 2.92819 | 2.78324 | 2.7832 (ff_1v98_125) | met on the schematic |
| `fo_drift` (specification) | at least -12, at most 12 % | -5.473 (18) | -5.502 (18) | -5.442 (18) | -5.502 % (ss_1v62_m40 temp=125 vdd=1.62) | met on the schematic |
| `current_mode_match` (specification) | at most 2 % | 0.0 | 0.0 | 0.0005 | 0.0005 % (ff_1v98_125) | met on the schematic |
| `thd` (specification) | at most -34 dBc | -68.03 (2) | -76.297 (2) | -68.253 (2) | -68.03 dBc (tt_1v80_27) | met on the schematic |
| `thd_stretch` (stretch) | at most -40 dBc | -68.03 (2) | -76.297 (2) | -68.253 (2) | -68.03 dBc (tt_1v80_27) | met on the schematic (stretch) |
| `noise` (specification) | at most 200 uVrms | 136.46 | 155.111 | 144.41 | 155.11 uVrms (ss_1v62_m40) | met on the schematic |
| `noise_stretch` (stretch) | at most 150 uVrms | 136.46 | 155.111 | 144.41 | 155.11 uVrms (ss_1v62_m40) | missed on the schematic (stretch) |
| `supply_current` (specification) | at most 2 mA | 1.41869 | not judged here | not judged here | 1.4187 mA (tt_1v80_27) | met on the schematic |
| `model_agreement` (specification) | at least -2, at most 2 dB | 0.015 (3) | 0.031 (3) | 0.013 (3) | 0.031 dB (ss_1v62_m40) | met on the schematic |
| `main_function_typical` (specification) | at least 18 dB | 21.642 (3) | not judged here | not judged here | 21.642 dB (tt_1v80_27) | met on the schematic |
| `cm_loop_phase_margin` (specification) | at least 45 deg | 56.0004 (27) | 62.8828 (27) | 51.657 (27) | 51.657 deg (ff_1v98_125) | met on the schematic |
| `startup_alive` (specification) | at least 250, at most 450 | 340.438 | 337.287 | 342.187 | 337.29 (ss_1v62_m40) | met on the schematic |
| `startup_alive_slow` (specification) | at least 250, at most 450 | 340.425 | 337.266 | 342.191 | 337.27 (ss_1v62_m40) | met on the schematic |
| `logic_bench_failures` (specification) | at most 0 | 0.0 | not judged here | not judged here | 0 (tt_1v80_27) | met on the schematic |
| `logic_setup_slack` (specification) | at least 0 ns | 6.2584 | not judged here | not judged here | 6.2584 ns (tt_1v80_27) | met on the schematic |
| `logic_hold_slack` (specification) | at least 0 ns | 2.3591 | not judged here | not judged here | 2.3591 ns (tt_1v80_27) | met on the schematic |
| `logic_route_violations` (specification) | at most 0 | 0.0 | not judged here | not judged here | 0 (tt_1v80_27) | met on the schematic |
| `fo_absolute` (own) | at least -30, at most 30 % | -2.302 (3) | -21.727 (3) | 22.268 (3) | 22.268 % (ff_1v98_125) | met on the schematic |
| `op_iterations` (own) | at most 100 | 511.0 (30) | 5130.0 (30) | 285.0 (30) | 5130 (ss_1v62_m40 sample 30) | missed on the schematic |
| `op_iterations_grid` (own) | at most 100 | 634.0 (6) | 625.0 (6) | 625.0 (6) | 634 (tt_1v80_27 temp=-40 vdd=1.98) | missed on the schematic |
| `image_rejection_supply_temp` (own) | at least 18 dB | 21.271 (18) | 21.339 (18) | 21.129 (18) | 21.129 dB (ff_1v98_125 temp=125 vdd=1.62) | met on the schematic |
| `fo_ratio_mode2_grid` (own) | at least 1.4143, at most 1.4429 | 1.42565 (6) | 1.43721 (6) | 1.41728 (6) | 1.4173 (ff_1v98_125 temp=125 vdd=1.62) | met on the schematic |
| `fo_ratio_mode3_grid` (own) | at least 2.8286, at most 2.8857 | 2.87219 (6) | 2.9317 (6) | 2.77769 (6) | 2.7777 (ff_1v98_125 temp=125 vdd=1.62) | missed on the schematic |
| `node_cap_match` (own) | at most 0.5 % | 0.031 (3) | 0.075 (3) | 0.081 (3) | 0.081 % (ff_1v98_125) | met on the schematic |
| `startup` (own) | at least 317.2, at most 362 | 340.438 | 337.287 | 342.187 | 342.19 (ff_1v98_125) | met on the schematic |
| `startup_common_mode` (own) | at most 20 mV | 0.196 | 0.152 | 0.34 | 0.34 mV (ff_1v98_125) | met on the schematic |
| `startup_peak` (own) | at most 2 | 1.1257 | 1.1747 | 1.0797 | 1.1747 (ss_1v62_m40) | met on the schematic |
| `startup_settle` (own) | at most 20 us | 11.258 | 14.012 | 9.495 | 14.012 us (ss_1v62_m40) | met on the schematic |
| `startup_slow` (own) | at least 317.2, at most 362 | 340.425 | 337.266 | 342.191 | 342.19 (ff_1v98_125) | met on the schematic |
| `startup_slow_common_mode` (own) | at most 20 mV | 0.196 | 0.152 | 0.34 | 0.34 mV (ff_1v98_125) | met on the schematic |
| `startup_slow_peak` (own) | at most 2 | 1.0001 | 1.0 | 1.0 | 1.0001 (tt_1v80_27) | met on the schematic |
| `startup_slow_settle` (own) | at most 1020 us | 946.541 | 959.719 | 930.626 | 959.72 us (ss_1v62_m40) | met on the schematic |
| `gm_scaled_ratio` (own) | at least -0.5, at most 0.5 % | 0.129507 (3) | -0.294037 (3) | 0.160149 (3) | -0.29404 % (ss_1v62_m40) | met on the schematic |
| `bias_vcm_loop_phase_margin` (own) | at least 45 deg | 80.5182 | 81.6257 | 79.4606 | 79.461 deg (ff_1v98_125) | met on the schematic |
| `bias_vcm_loop_phase_margin_pin` (own) | at least 45 deg | 93.6159 | 94.4541 | 92.8069 | 92.807 deg (ff_1v98_125) | met on the schematic |
| `bias_vbc_loop_phase_margin` (own) | at least 45 deg | 91.8331 | 97.3971 | 91.548 | 91.548 deg (ff_1v98_125) | met on the schematic |
| `bias_core_loop_phase_margin` (own) | at least 45 deg | 98.6346 | 101.912 | 97.0926 | 97.093 deg (ff_1v98_125) | met on the schematic |
| `ctrl_rtl_netlist_failures` (own) | at most 0 | 0.0 | not judged here | not judged here | 0 (tt_1v80_27) | met on the schematic |
| `ctrl_antenna` (own) | at most 0 | 0.0 | not judged here | not judged here | 0 (tt_1v80_27) | met on the schematic |
| `ctrl_netlist_current` (own) | at most 0 | 0.0 | not judged here | not judged here | 0 (tt_1v80_27) | met on the schematic |
| `ctrl_netlist_simulated` (own) | at most 0 | 0.0 | not judged here | not judged here | 0 (tt_1v80_27) | met on the schematic |
| `model_fo` (own) | at least -1, at most 1 % | 0.3875 (3) | 0.3938 (3) | 0.3399 (3) | 0.3938 % (ss_1v62_m40) | met on the schematic |
| `model_noise` (own) | at least -10, at most 10 % | 1.278 | 1.948 | 1.387 | 1.948 % (ss_1v62_m40) | met on the schematic |
| `model_irr_spread` (own) | at least 0.5, at most 2 | 1.08 | 0.972 | 1.115 | 0.972 (ss_1v62_m40) | met on the schematic |
| `model_node_cap_residual` (own) | at most 1 % | 0.1374 | 0.1626 | 0.0789 | 0.1626 % (ss_1v62_m40) | met on the schematic |
| `model_fixture_drop` (own) | at least 2.5 dB | 3.199 (2) | 2.739 (2) | 3.654 (2) | 2.739 dB (ss_1v62_m40) | met on the schematic |
| `trim_fo` (own) | at least -1.5, at most 1.5 % | 0.095 (3) | 0.718 (3) | 0.238 (3) | 0.718 % (ss_1v62_m40) | met on the schematic |
| `trim_ratio_mode2` (own) | at least 1.4143, at most 1.4429 | 1.42942 | 1.4328 | 1.43191 | 1.4328 (ss_1v62_m40) | met on the schematic |
| `trim_ratio_mode3` (own) | at least 2.8286, at most 2.8857 | 2.85875 | 2.86262 | 2.85059 | 2.8506 (ff_1v98_125) | met on the schematic |
| `trim_fo_temperature_table` (own) | at least -2.5, at most 2.5 % | 1.323 (6) | 2.34 (6) | 1.821 (6) | 2.34 % (ss_1v62_m40) | met on the schematic |
| `trim_fo_temperature_plain` (own) | at least -8, at most 8 % | -5.399 (6) | -5.176 (6) | -5.4 (6) | -5.4 % (ff_1v98_125) | met on the schematic |
| `trim_codes` (own) | at least 2, at most 61 | 27.0 | 10.0 | 53.0 (2) | 10 (ss_1v62_m40) | met on the schematic |
| `trim_node_match` (own) | at most 0.5 % | 0.029 (3) | 0.081 (3) | 0.061 (3) | 0.081 % (ss_1v62_m40) | met on the schematic |
| `trim_image_rejection` (own) | at least 18 dB | 21.641 (3) | 21.622 (3) | 21.641 (3) | 21.622 dB (ss_1v62_m40) | met on the schematic |
| `trim_bank_step_min` (own) | at least 0.5 | 0.99520221 (3) | 0.93617456 (3) | 0.97381808 (3) | 0.93617 (ss_1v62_m40) | met on the schematic |
| `trim_bank_step_max` (own) | at most 1.5 | 1.0159074 (3) | 1.0170998 (3) | 1.0951686 (3) | 1.0952 (ff_1v98_125) | met on the schematic |
| `model_trim_code` (own) | at least -1, at most 1 | 0.0 | 1.0 (2) | 1.0 (2) | 1 (ss_1v62_m40) | met on the schematic |
| `pole_gx_over_g` (the pole's own) | at least 1.155, at most 1.1783 | 1.16718 (5) | 1.16759 (5) | 1.16692 (5) | 1.1676 (ss_1v62_m40) | met |
| `fo_ratio_mode2_cross` (own, at the crossings) | at least 1.386, at most 1.472 | - | - | - | 1.4159 (ss_lowrc_1v62_125) | met on the schematic |
| `fo_ratio_mode3_cross` (own, at the crossings) | at least 2.771, at most 2.943 | - | - | - | 2.7682 (ss_lowrc_1v62_125) | missed on the schematic |
<!-- end of the generated results -->

The untrimmed fo follows the res_high_po and MIM corners (both high at ss, both low at ff): -22% at ss_1v62_m40 and +22% at ff_1v98_125 in mode 1; the trim brings it within 0.5% at 27 C and 1.8 V. The trims (the bank's Ca base and the top's node-matching capacitors) are set on the extracted pole, so the schematic alone, without the drawn wiring, runs fo3/fo1 high. What is not met is listed in `signoff/pending` (printed by `make test`), each with its best figure: the rows above, fo3/fo1 at slow transistors with res_high_po and MIM low, 1.62 V and 125 C (2.7682 against at least 2.771; row `fo_ratio_mode3_cross` above, from `signoff/forcel_cross.toml`), the noise stretch at ss_1v62_m40, the transconductor budgets at 1.62 V and 125 C, the bias current at ff, the pole's area against its estimate and `make sim`'s time.

## Commands

- `make sim MODE=1 CORNER=ss_1v62_m40` runs the whole I/Q filter on transistors once, nominal, at that mode and corner, on the extracted pole (after `make layout`), and prints fo, fc, image rejection, THD (mode 1) and supply current in a short table, with the netlist, the trim code and the operating points' Newton iterations it ran on. It runs the acmode bench (the ac bench's two runs in that mode alone) and, in mode 1, the thd bench, and takes the supply current from acmode's operating point; the current bench's transient from a VDD ramp and the spread of the current between modes are `make test`'s. MODE is 1, 2 or 3; CORNER is one of the three above; `TRIM=0..63` sets the trim code (29, the untrimmed part, by default).
- `make trim CORNER=ss_1v62_m40` runs the trim bench at that process corner (`signoff sim signoff/forcel.toml trim`): it finds each mode's code at 27 C and 1.8 V by successive approximation over the six bits, then holds the codes from -40 to 125 C at 1.62 and 1.98 V with the temperature table's offsets and without them, and prints the codes, the trimmed fo and ratios, image rejection and node match at the codes, and the worst fo error over temperature. `make trim-table` designs the table's offsets at tt (they go into `forcel/trim.py` by hand, with the run that made them).
- `make layout` draws the pole with Magic and the kit's device generators (`layout/forcel_pole.tcl`, with its two blocks `layout/forcel_pole_gm.tcl` and `layout/forcel_pole_bank.tcl`), runs signoff's drc, lvs and pex on it, prints its area and wiring capacitance, extracts it into `build/extracted/forcel_pole.spice` and redraws `doc/forcel_pole_layout.png`. No GDS is committed: `make sim` and `make test` build the layout first (once, then reused while its sources are unchanged).
- `make test` runs pytest and `make layout`, then `signoff run signoff/forcel_pole.toml`, `signoff run -j JOBS signoff/forcel.toml` and `signoff run -j JOBS signoff/forcel_cross.toml` (the ratios at the crossings of passives against transistors: slow transistors with res_high_po and MIM low at 1.62 V and 125 C, fast with them high at 1.98 V and -40 C), then prints `signoff/pending`. JOBS and the command benches' ngspice slots come from the machine's memory and cores at 1,700 MB a whole-filter run (the ac bench's `ngspice_peak_mb`): 8 jobs and 5 slots on 24 GB and 8 cores.
- `make blocks` runs the block benches (the design's own evidence) at the three corners.
- `make model CORNER=tt_1v80_27` runs the model bench at that corner (`signoff sim signoff/forcel.toml model`, about 8 min, after `make layout`): block simulations of every cell and of the drawn pole, the fit of `forcel/model.py`, and the whole filter on transistors; it prints the model's fo, fc, image rejection, yield over 1,000 mismatch draws, THD, IM3 and noise beside the transistors' figures, each mode's trim code from the model beside a search on transistors, and writes the fitted parameters to `build/model/forcel_model_CORNER.json` (generated; its provenance names the run). `python3 -m forcel.model FILE` prints the model's figures from such a file.
- `make ctrl` runs the mode and trim decode's RTL bench (Icarus and Verilator, all 256 codes of S1 S2 TRIM) and its OpenROAD flow on sky130hd with a 5% timing derate (about a minute), prints its slack, DRC and antenna figures, and checks that `spice/forcel_ctrl.spice` (generated from the flow's gate netlist by `flow/netlist_to_spice.py`) is current; `make ctrl CTRL_WRITE=1` writes it.
- `make datasheet` builds `doc/datasheet.md`, its plots `doc/datasheet_*.png` and the results table above from the last `make test` run (it runs no simulation, and names the run and the commit whose files it matches).

The machine needs ngspice, Magic, Netgen, KLayout (with its Python module, `$PYTHON_EXE`), Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`) and the SKY130 kit under `$PDK_ROOT`, and Python with numpy, pytest and matplotlib; `.ci/run` installs the Python packages and checks for the rest.

The project needs the `signoff` tool. Its last line is its verdict, and only `SIGNOFF PASS` is signed off.

The design's failures and their fixes are in `doc/failures.md`; every review finding, with the run that answers it, is in `doc/design_review.rst`.
