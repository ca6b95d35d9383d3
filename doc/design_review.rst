Forcel design review
====================

Every finding of every review of Forcel, with the test or run that answers it
and where it stands. The findings themselves are in the project's design review
(the review of the plan, DR1 to DR11; the review of the first cut, FC1 to FC7;
the review of the plan for the drawn core, the model and the datasheet) and in
the second review's cases.

Two whole runs are named below. "signoff run" with "on the extracted pole" is
``signoff run signoff/forcel.toml`` of 2026-12-22 with the drawn pole's C-only
extraction in every filter bench (the other cells on their schematics), all
three corners, on commit 4aed768 (the run of ``make test`` that the README names)
(its figures are also in the README). Lines without it name the earlier run of
the same day on the schematic with estimated wiring: SIGNOFF OPEN, every
locked row met except ``model_agreement`` (not built). Block-bench figures
name their bench and corner.

Review of the plan (DR1 to DR11)
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - finding
     - answered by
     - state
   * - DR1 bottom-plate switches
     - ``forcel_bank`` block bench (mode totals within 0.39% of 1 : 2 : 2.857 at
       three corners, first cut); rows ``fo_ratio_mode2`` (1.4169 to 1.4224) and
       ``fo_ratio_mode3`` (2.7738 to 2.8147), signoff run
     - met; fo3/fo1 at ff_1v98_125 is only 0.1% inside its limit (see FC3)
   * - DR2 excess phase
     - ``forcel_gm`` block bench: net delay -0.02 to +0.04 ns at the three
       corners, -0.08 to +0.04 ns at 1.62 V and 125 C (stand-in bias)
     - shown on the block
   * - DR3 noise referral
     - pytest ``test_white_source_at_both_inputs_comes_back_as_itself``; the
       ``noise`` bench uses ``forcel.response``; row ``noise`` 134.99 to
       152.06 uVrms, signoff run
     - met (stretch 150 missed at ss_1v62_m40, listed)
   * - DR4 NEF <= 5
     - ``forcel_gm`` block bench: NEF 4.6 to 5.2 at 1 MHz, 11 to 12 at 100 kHz
       (1.62 V, 125 C, stand-in bias); row ``noise`` met at every corner
     - budget missed at low frequency: listed in ``signoff/pending``
   * - DR5 CM loops
     - ``forcel_cmfb`` block bench at three corners (``make blocks``,
       2026-12-22): DC loop gain 64.5 dB or more, phase margin 63.4 degrees or
       more in every mode and node, CM kicks -55.3 dB or better and DM kicks
       -101 dB or better after 2 us
     - met on the block (stand-in bias)
   * - DR6 operating point
     - every post step checks the supply current against I_U and every node
       pair's CM (pytest ``test_dead_or_shifted_circuit_fails``); the
       ``startup`` bench from a 1 us ramp with rows ``startup`` (339.78 to
       342.75 I_U) and ``startup_common_mode`` (0.04 to 0.20 mV); the planted
       fault ``no_startup`` (the start-up branch removed) is caught by signoff
       run; ``forcel_bias`` block bench: DC VDD sweep up and down and ramps of
       1 us to 1 ms at three corners, each landing on the working state
     - met
   * - DR7 drift states
     - ``drift`` bench: the lone resistor's ratio and the supply read-back are
       checked in ``forcel.post`` before ``fo_drift_pct`` prints; row
       ``fo_drift`` -5.57 to +2.93%, signoff run
     - met
   * - DR8 headroom
     - ``forcel_bias`` block bench with real cells at the swing's corner:
       Vds - Vdsat at ss_1v62_m40 input 0.182, cascode 0.316, tail 0.150,
       load 0.282 V
     - met at ss_1v62_m40; the tail is under 0.1 V hot (second review, case 1)
   * - DR9 trims
     - ``nodecap`` bench (each node pair's Im(Y)/w at fo from the assembled
       filter, the other pairs at AC ground); trims and the bank's Ca set from
       it on the extracted pole; row ``node_cap_match`` 0.029 to 0.462 %
       (signoff run on the extracted pole)
     - set on the extraction (see FC3)
   * - DR10 next-stage supply
     - harness: the next-stage copies run from ``vdd_ns``
     - done
   * - DR11 budget sum
     - the architecture's revised budget
     - no test needed

Review of the first cut (FC1 to FC7)
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - finding
     - answered by
     - state
   * - FC1 alive check judged the corner
     - ``forcel.post`` judges the supply current over the bias unit current
       I_U of the same run, I_U read from the bias string over a lone copy of
       it in the harness; window 339.6 +/-6.6%, 5 sigma of the ratio's spread
       on each side at every corner (ac with 30 samples at each corner, 37
       runs a corner: mean 341.2 / 339.6 / 341.9, sigma 3.2 / 4.5 / 2.6);
       every row gives figures at ss_1v62_m40 and ff_1v98_125 in signoff run;
       pytest ``test_live_operating_point_passes_at_any_unit_current``
     - fixed
   * - FC2 CM error 10 to 30 mV
     - ``forcel_cmfb`` with an integrating path: 64.5 to 73 dB; worst node CM
       over 30 samples 3.6 / 3.7 / 3.7 mV at tt / ss / ff (ac with 30
       samples, a block-bench run of 2026-12-22); all 90 image-rejection samples give
       figures in signoff run (21.64 dB worst)
     - fixed
   * - FC3 mode ratios lean on estimates
     - ``nodecap`` bench: the fixed capacitance per pole and side read 489 fF
       at node 1, 251 at node 2 and 473 at node 3 on the schematic (the
       allowance was 150 fF); trims of 476 and 16 fF and a smaller Ca made the
       nodes equal within 0.02% and fo3/fo1 2.8308 to 2.8836 over corners,
       supply and temperature. On the extracted pole the node carries about
       1.23 pF a side in mode 3; Ca set again (6 units of 18.5 um and one of
       11.49), node 2's trim re-centred: locked rows fo2/fo1 1.4188 to 1.4291
       and fo3/fo1 2.8104 to 2.8993; own grid rows fo2/fo1 1.4175 to 1.4307
       (met), fo3/fo1 2.8074 to 2.9007 (missed, +/-1% asked: the non-MIM
       share), ``node_cap_match`` 0.029 to 0.462 %; signoff run on the
       extracted pole
     - fixed for the locked rows; own fo3/fo1 grid row listed with its
       attempts
   * - FC4 ``make sim`` ran every sample
     - ``forcel.simreport``: one ``signoff sim`` of ac, thd and current with no
       samples at the corner's own supply and temperature, its own folder,
       figures handed over in a folder it names; about 25 s
     - fixed
   * - FC5 start-up inrush 8.5 mA
     - ``forcel_bias`` start-up acts on a core-only node and the lines follow
       the core: the ``startup`` bench prints ``startup_peak_over_idle`` 1.18 /
       1.30 / 1.07 and ``startup_settle_us`` 10.5 / 13.4 / 8.3 us at tt / ss /
       ff (signoff sim startup, 2026-12-22)
     - inrush fixed; own rows ``startup_peak`` (1.10 to 1.18 of idle),
       ``startup_settle`` (9.5 to 14.0 us), and for a 1 ms ramp
       ``startup_slow_peak`` (1.00) and ``startup_slow_settle`` (931 to
       959 us) at the three corners, signoff run on the extracted pole
   * - FC6 headroom at 1.62 V and 125 C
     - ``image_rejection_supply_temp`` gives figures at every process corner:
       21.20 dB worst (ff, 125 C, 1.62 V), signoff run on the extracted pole;
       the ``forcel_gm`` block bench, now on the real ``forcel_bias``, prints
       Vds - Vdsat of every device and A0 at 1.62 V and 125 C at each process
       corner: A0 82 / 77 / 66 there, 106 at ss_1v62_m40; three recorded
       attempts of a schematic study reach A0 102 to 111 and tail
       headroom 0.113 V, at a CM phase margin of 46.9 degrees
     - printed; A0 and tail headroom hot listed with the attempts
   * - FC7 noise at ss_1v62_m40
     - row ``noise_stretch``: 156.58 uVrms at ss_1v62_m40 (136.61 tt, 144.33
       ff), signoff run on the extracted pole; on the schematic 143.32 /
       133.96 / 145.64 at ss / tt / ff (``signoff sim ... noise --schematic``,
       2026-12-22); the study's three attempts reach 143.2 to 145.3 at ss on
       the schematic
     - stretch missed, listed with the attempts

Second review of the plan
-------------------------

Case 1: headroom budgeted only at -40 C.
  The case held for the plan: a constant-gm bias raises the current hot, so the
  loads and tails need more headroom at 1.62 V and 125 C than at -40 C, and only
  ``fo_drift`` ran there. The project keeps its own row,
  ``image_rejection_supply_temp``, over the fo_drift grid of supply and
  temperature at each process corner: 21.33 dB worst (ff_1v98_125, 125 C,
  1.62 V), 54 values from 21.33 to 22.02 dB, signoff run. The bias now makes
  VCM and VBC from matched V_GS multipliers, so VCM stays at 1.06 to 1.10 V
  hot and cold. At 1.62 V and 125 C the ``forcel_bias`` block bench
  (real cells at the swing's corner) reads Vds - Vdsat: input 0.152 / 0.130 /
  0.164, cascode 0.171 / 0.200 / 0.153, load 0.169 / 0.197 / 0.126, tail
  0.065 / 0.074 / 0.054 V at tt / ss / ff process (signoff sim blk_bias
  --at vdd=1.62 --at temp=125, 2026-12-22); the ``forcel_gm`` block bench
  reads A0 89 / 85 / 89 there (stand-in bias). The tail headroom and A0 miss
  their budgets there, although image rejection holds: both are listed.

Review of the plan for the drawn core, the model and the datasheet
------------------------------------------------------------------

- Mismatch would void runs under a tight alive window: answered with FC1 (the
  window from the measured spread, 5 sigma; the startup row judged by the
  same ratio).
- The model-agreement row could not fail: the model bench (``forcel.modelbench``,
  bench ``model``) adds three known I/Q errors around the product as bench
  fixtures (``benches/model/fixtures.sp``), the same elements in the model:
  6.4 pF on each side of I node 1, a 35 uS transconductance from Q node 1
  into I node 1 against pole P1's cross pair, and the review's 0.445 pF (3% of
  a bank side) on one side. The first two take the transistors' mode-1 image
  rejection from 21.63 to 21.68 dB down to 15.86 to 18.91 dB; the own row
  ``model_fixture_drop`` (at least 2.5 dB) reads 2.72 to 5.77 dB, so a model
  that ignored the errors would miss ``model_agreement``'s 2 dB. The fitted
  model reads within 0.005 to 0.033 dB of the transistors on the plain filter
  and all three fixtures (the third moves the rejection by a few mdB only, its
  mirror term being about -48 dB). The model's spread against the bench's own
  six transistor mismatch samples: ``model_irr_spread`` 0.65 to 0.70; its fo
  within 0.15% (``model_fo``), its noise within 1.9% (``model_noise``). All
  from make test's signoff run of 2026-12-22 (commit 598aa99), three corners,
  and the same figures from .ci/run on clean clones of c33aebe and e6f571b.
- The model bench would not simulate the extracted pole: its ``cell`` lists
  every cell with ``forcel_pole``, and every deck includes ``$SIGNOFF_NETLIST``
  (the pole's extraction); the fitted parameters' provenance records
  ``forcel_pole: extracted (flat)`` from the netlist itself, and the drawn
  pole's own G and Gx (0.5 to 0.6% below the schematic cells', from the pole
  bench's deck, which the model bench runs)
  are what the model gives the 16 cells inside the poles.
- No GDS in a clean clone: ``make layout`` draws the pole from
  ``layout/forcel_pole.tcl``, runs signoff's drc, lvs and pex and its
  extraction; ``make sim`` and ``make test`` depend on it, and ``.ci/run``
  checks for Magic, Netgen, KLayout and the kit's set-up. The filter's
  benches simulate the extraction through the pole's ``layout`` key in
  ``signoff/forcel.toml`` (no ``.include`` of its schematic in the harness).
- The drawn pole: ``signoff run signoff/forcel_pole.toml`` passes drc
  (KLayout and Magic), lvs and pex, and its row ``pole_gx_over_g`` (Gx/G of
  the drawn pole, 1.1669 to 1.1676 over the three corners and both cross
  pairs) on the extraction.
- The decode (the plan review's "checked and not a fault": every code maps to
  a mode) is now synthesised logic: ``rtl/forcel_ctrl.sv`` through the stock
  OpenROAD flow on sky130hd, its gate netlist written as
  ``spice/forcel_ctrl.spice`` and simulated in every deck. The rows
  ``ctrl_rtl_failures`` and ``ctrl_rtl_netlist_failures`` read 0 (every code in
  Icarus and Verilator, and on the gate netlist in ngspice, against the mode
  table written in the bench), setup and hold slack 0.29 and 2.26 ns, no DRC
  or antenna violation, and the committed netlist equals the one generated
  from the run (make test's signoff run, 2026-12-22).

Review of the specification as built (BB1 to BB7)
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - finding
     - answered by
     - state
   * - BB1 two planted faults missing
     - ``input_polarity`` (``tests/faults/input_polarity.patch``: the Q input
       unit's pins swapped on a copy of the top; the model holds no such
       error, so the locked ``model_agreement`` row must fail) and
       ``bank_unit_size`` (``tests/faults/bank_unit_size.patch``: one trim
       unit drawn 2.4% short in a copy of the layout script; ``lvs`` must
       fail). With ``no_startup`` and ``ctrl_decode``: four faults, all caught
       (faults 3 of 3 in the filter's run, 1 of 1 in the pole's; .ci/run on a
       clean clone of 060f388, 2026-12-23).
     - built
   * - BB2 no stability row; lock rows
     - the lock copied; ``blk_cmfb`` prints ``cm_phase_margin_deg`` for the
       three node pairs (the Q loops are the same circuits), every mode, at
       codes 0, 29 and 63, on the real banks: worst 50.9 / 59.4 / 46.2
       degrees at tt / ss / ff (node 1, mode 3, code 0); the bias's three
       loops in ``blk_bias_loops`` (VBC 91.5 to 97.4, core above 97 degrees;
       the VCM loop now on the whole filter, see the faults found in the built
       filter), own rows ``bias_*_loop_phase_margin`` (signoff sim
       blk_cmfb blk_bias_loops, three corners, 2026-12-23, after the Ca base
       change). Own rows the lock now holds were dropped
       (``image_rejection_typical``, ``ctrl_rtl_failures``,
       ``ctrl_setup_slack``, ``ctrl_hold_slack``, ``ctrl_drc``); the own
       start-up rows stay, with their narrower window.
     - met
   * - BB3 no 5% derate
     - ``flow/constraint.sdc``: ``set_timing_derate -late 1.05`` and
       ``-early 0.95``; ``flow/flow_report.py`` fails unless the SDC the final
       report loads holds both and the derated slack is the lower one at each
       corner: setup 6.2584 ns against the 10 ns budget, hold 2.3591 ns
       (make ctrl, 2026-12-23)
     - met
   * - BB4 model's fixed capacitance fitted to the filter
     - the model bench builds each node's fixed capacitance from lone decks
       (the CMFB's inputs, ``benches/model/cmfb.sp``; the drawn pole's inputs,
       ``polein.sp``; each MIM trim at the run's corner, ``mim.sp``) and from
       the netlist's own elements (wire loads, the harness's 50 fF); the
       filter's nodecap stays as a check, own row
       ``model_node_cap_residual`` (at most 1%): 0.254% at tt (signoff sim
       model, tt_1v80_27, 2026-12-23)
     - met: 0.254 / 0.278 / 0.322% at tt / ss / ff (.ci/run, 060f388)
   * - BB5 the project did not stand alone
     - ``doc/design.md``: the design in the project's own words; no file
       outside this one names the plan, an issue or a review code
     - done
   * - BB6 style
     - cells, benches, layout scripts, the RTL and the Python: a title line,
       labels, short reasons beside devices; the narrative moved to
       ``doc/design.md``
     - done
   * - BB7 the datasheet read as a sign-off log
     - ``forcel/datasheet.py``: an electrical characteristics table first
       (parameter, conditions, min, typical, max, unit, from the run), then
       pins, modes, trim, curves; provenance in one note at the end
     - done

Review of the plan for the trim of absolute fo (TR1 to TR6)
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - finding
     - answered by
     - state
   * - TR1 range sized at the corners' own temperatures
     - six bits spanning 0.626 to 1.439 of the untrimmed MIM; row
       ``trim_codes`` (2 to 61) and the trim bench's codes and trimmed fo at
       the three process corners: codes 27 / 10 / 52 to 53 at tt / ss / ff,
       trimmed fo within -0.47 to +0.30% (.ci/run on a clean clone of
       060f388, 2026-12-23)
     - met
   * - TR2 five bits and modes rounded alone
     - six bits; ``forcel.trim.choose``: mode 1 the code nearer nominal,
       modes 2 and 3 the neighbour whose ratio to the trimmed fo1 is nearer
       its target within 1.5% (``tests/test_trim.py``); rows
       ``trim_ratio_mode2`` and ``trim_ratio_mode3`` (within 1%): 1.4210 to
       1.4268 and 2.8554 to 2.8615 (same run)
     - met at three process corners (no part spread yet)
   * - TR3 one trim does not hold 2% hot
     - the temperature table of code offsets a 15 C band (``forcel.trim.TABLE``,
       from ``make trim-table`` at tt); rows ``trim_fo_temperature_table``
       (2.5%) and ``trim_fo_temperature_plain`` (8%) over -40 to 125 C at 1.62
       and 1.98 V: -1.59 to +1.98% with the table, -5.73% worst without (same
       run). The table in steps first overshot at ss (+2.81%); its offsets now
       scale with the part's code (doc/failures.md)
     - met
   * - TR4 A-part switch phase
     - A-part NMOS twice the Ron*C width; ``blk_bank``'s
       ``phase_deg_max`` at code 63 (0.163 / 0.181 / 0.174 degrees at tt / ss /
       ff, the lone bank, 2026-12-23)
     - met
   * - TR5 node match at low codes
     - row ``trim_node_match`` (0.5%) at the codes the search finds: 0.359 /
       0.759 / 0.522% at tt / ss / ff, mode 3 (same run); node 2's MIM
       matching capacitor and the drawn bank's I/Q asymmetry
     - missed at ss and ff; in ``signoff/pending``
   * - TR6 transmission gates on the trim parts
     - a minimum PMOS beside every trim NMOS, driven from the decode's
       complement lines (TAB, TBB, TCB); the decode's bench checks all 256
       codes of S1 S2 TRIM (``logic_bench_failures`` 0)
     - met

Review of the trim as built (TB1 to TB4)
----------------------------------------

The figures below are from single-bench ``signoff sim`` runs of 2026-12-23
(named with each) and from ``.ci/run`` on a clean clone of this landing, whose
figures the README's results table and the datasheet carry.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - finding
     - answered by
     - state
   * - TB1 cost of a whole-filter run
     - Why direct Newton fails, found by holding subsets of a converged
       operating point as ``.nodeset`` (scratch decks of the ac netlist in
       three modes over the grid, 2026-12-23): at 27 C and 125 C, nodes whose
       only DC path runs through off devices (the bank's open bottom plates,
       the decode's series stacks); at -40 C also the bias core's NMOS diode,
       whose start value must be near its -40 C value. The decks start from
       design values (``benches/nodeset.sp``: the bias's nodes, the filter
       nodes at VCM, the CMFB lines and integrators under VDD) with 1 TOhm from
       every node to ground (ngspice's ``rshunt``, 1 pS, gmin's own value):
       direct Newton in 35 to 89 iterations at every 27 C and 125 C point in
       every mode (signoff sim ac at the three corners with the grid and 2
       samples); image rejection moves by 0.001 dB or less, fo by up to 0.14%
       in mode 3. The ac deck keeps each ac's own operating point (six in
       place of seven) and prints ``op_iterations_max`` and ngspice's peak
       size; own rows ``op_iterations`` and ``op_iterations_grid`` (at most
       100); ``make test`` sets its jobs and the command benches' slots from
       memory and cores (``Makefile``, 1,700 MB a run from
       ``ngspice_peak_mb``). ``make sim`` runs the acmode bench (one mode's two
       runs) and a THD transient of 2 periods on the FFT's grid that starts
       from its own operating point: 36 / 40 / 33 s at tt / ss / ff, was 79 s
       at ss (make sim MODE=1 alone on the machine, 2026-12-23)
     - rows missed at -40 C, where direct Newton still fails (about 500 to
       750 iterations by gmin stepping): in ``signoff/pending`` with their
       figures and six recorded attempts, as are ``make_sim_time`` and
       ``ci_time``
   * - TB2 the drawn bank's I/Q asymmetry and node 2's MIM matching capacitor
     - each Q side's bottom-plate join lines and the pole's Q input tracks
       drawn over their I partners' span (pole bench at tt: I - Q 0.95 /
       1.88 / 2.52 fF a side in modes 1 / 2 / 3, was 13.6 / 23.1 / 28.0);
       node 2 matched by ``forcel_eq``, MOS gate capacitance; Cb and Cc
       re-centred: ``node_cap_match`` 0.019 / 0.069 / 0.095% at tt / ss / ff,
       node match at the trim codes 0.020 / 0.094 / 0.072% (nodecap bench
       with ``--at trim=N``), ``fo_ratio_mode2_grid`` 1.4172 to 1.4375 over
       every corner and grid point (ac bench)
     - met; ``trim_node_match`` 0.024 / 0.089 / 0.047% at tt / ss / ff (signoff
       sim trim at the three corners, 2026-12-23; codes 27 / 10 / 52 to 53)
   * - TB3 the model's trim steps from the lone schematic bank
     - the model bench runs the pole bench's deck (the drawn pole) at codes 0
       and 63 and takes each share's step from it; ``model_trim_code`` within
       one step at tt / ss / ff (0 / 1 / 1 worst; signoff sim model at the
       three corners on the redrawn bank, 2026-12-23)
     - row ``model_trim_code``; the trim over 1,000 parts spread between the
       corners is a figure of the model (``make model``, the datasheet)
   * - TB4 the CMFB bench's kick starts from ngspice's transient fallback
     - cause: the kick's transient runs at reltol 1e-5, where an operating
       point with an open bottom plate (code 29) had no converged solution
       (gmin and source stepping failed). The bench now has the filter decks'
       1 TOhm from every node to ground: its operating point converges (gmin
       stepping, no transient fallback) in every mode at tt, ss and ff, and
       the kicks read as before (-84.32 dB at node 1 in mode 1 at tt; blk_cmfb
       at the three corners, 2026-12-23)
     - met: no run of blk_cmfb notes the transient fallback

Review of the plan for the fifth-order ladder (FO1 to FO5)
-----------------------------------------------------------

The ladder's top, ``forcel5``, is not built yet; only its scaled cells are.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - finding
     - answered by
     - state
   * - FO1 node 1's CM loop with 91/12 G of cells on one pole
     - not built: the CMFB block bench on every ``forcel5`` node comes before
       the top
     - open (``signoff/pending``, ``forcel5``)
   * - FO2 CI time with ``forcel5``
     - not built; this landing's ``.ci/run`` took 32 min 59 s for ``forcel``
       alone (clean clone of 18cdada)
     - open (``ci_time``, ``forcel5``)
   * - FO3 the bias's line references for twice the gates
     - not built
     - open (``forcel5``)
   * - FO4 finite A0 in the image-rejection budget
     - not built; the scaled cells' A0 is 78 to 124 (blk_gms)
     - open (``forcel5``)
   * - FO5 remainder cells whose segment counts are not whole
     - ``forcel_gm2``, ``forcel_gm3``, ``forcel_gm4``: n/12 G with n dividing
       84, 42, 28 and 21 segments; own row ``gm_scaled_ratio`` (within 0.5% of
       n/12 G): -0.29 to +0.16% at tt, ss and ff (blk_gms, 2026-12-24). Their
       tails at a half slice's size read 1.0 to 1.9% low for n=2 (narrow
       width); at 1.5 times its W and L they lead by 0.18 to 0.38 ns at 5 MHz
     - row met; the lead is in ``signoff/pending`` (``gm_scaled_excess_phase``)

Faults found in the built filter
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - finding
     - answered by
     - state
   * - the datasheet's noise maximum read as the range's worst case
     - the row's conditions narrow it to the three corners' supply and
       temperature, and say slow transistors at 125 C give more (within
       200 uVrms on the schematic, above it with the extracted pole)
     - mended in the datasheet's generator
   * - the VCM regulator's margin on the top's own load: 17 to 21 degrees
     - XCFA across RA1; row ``bias_vcm_loop_phase_margin`` on the whole
       filter (``vcm_loop``): 79.5 to 81.6 degrees, 92.8 to 94.5 with 20 pF
       on the pin, three corners (.ci/run of 1fe56d9)
     - met
   * - fo3/fo1 at passives against transistors: 2.7676 (at least 2.771)
     - rows ``fo_ratio_mode{2,3}_cross`` (``forcel_cross``); four attempts,
       the last (a drawn MOS share of mode 1) failing two met rows at
       ss_1v62_m40
     - missed, in ``signoff/pending``
   * - the CM loop at node 1, mode 3, code 0 leaning on VCM's impedance:
       44.94 degrees at ff once VCM was stiffer (43.3 with an ideal VCM)
     - the fast pairs degenerated and XM19 narrower; row
       ``cm_loop_phase_margin`` (``blk_cmfb``): 51.7 degrees or more,
       three corners
     - met
