# Forcel design note

Forcel is a complex (I/Q) third-order Butterworth gm-C channel filter for a
low-IF receiver, on SKY130 at transistor level. This note says how it works and
why each cell is sized as it is; the netlists under `spice/` carry only short
labels and reasons and point here. Measured figures are quoted from the
README's results table, `doc/datasheet.md`, `doc/failures.md` and
`doc/design_review.rst`, each with the run that made it.

Contents: The filter; Modes; Cells; The top; Trim; Budgets and measurements;
The behavioural model; Benches.

## The filter

### The low-pass prototype, a leapfrog

The prototype is the doubly terminated third-order Butterworth ladder (element
values 1, 2, 1), built as a gm-C leapfrog with one transconductance G
throughout. Each node is a differential pair; on the I path:

    C1 dVI1/dt = 2G*VinI - G*VI1 - G*VI2
    C2 dVI2/dt =   G*VI1 - G*VI3
    C3 dVI3/dt =   G*VI2 - G*VI3

with C1 = C3 = C and C2 = 2C, so G/C = wc, the prototype's -3 dB frequency. The
input is 2G so that the doubly terminated ladder has unity gain at its centre.
The terms are made from cells:

- node 1: pole P1 (whose integrating cell is one G of the 2G input), a second
  input cell (the other G), a termination (a cell wired from its own node,
  inputs crossed: -G*VI1) and the feedback from node 2 (-G*VI2);
- node 2: two poles in parallel, P2a driven from V1 and P2b from -V3; their two
  banks give C2 = 2C;
- node 3 (the output): pole P3 driven from V2, and a termination.

### The complex shift

Shifting the low-pass by +fo, H(s) = H_LP((s - j wo)/wc), turns each capacitor C
of the prototype into C with a cross-coupling between the I and Q copies of its
node:

    C dVI/dt = ... - Gc*VQ        C dVQ/dt = ... + Gc*VI        Gc = wo*C

Every pole carries this pair: in `forcel_pole`, Gx from Q into the I node
(inputs crossed, -Gx*VQ) and from I into the Q node (+Gx*VI). Node 2 holds two
poles, so its Gc2 = 2Gx comes with its C2 = 2C. A positive-sequence input (Q
lagging I by 90 degrees) is the wanted signal at +fo; the negative sequence,
the image at -fo, is rejected.

### fo/fc = 7/6 in every mode

With Gc = wo*C and G = wc*C on the same capacitor, Gx/G = wo/wc = fo/fc. The
cells make Gx/G = 7/6 by construction (below), and a mode changes only the
capacitors, so fo/fc stays 7/6 in every mode and both fo and fc move as G/C.

### Ideal image rejection

The image at -fo sits 2 fo from the passband centre, which the shifted
low-pass sees at 2 fo/fc = 7/3 of its cutoff:

    IRR = 10 log10(1 + (7/3)^6) = 22.1 dB

for the ideal filter (pytest `test_analytic_complex_butterworth_gives_22_1_db`);
the specification asks 18 dB, so 4.1 dB are left for mismatch, finite gain,
excess phase and the node capacitances' spread.

## Modes

The static pins S1 and S2 set the mode through `forcel_ctrl`, which switches
the banks' capacitors only: every transconductor keeps its bias in every mode.

| S1 S2 | mode | enables | capacitor total (mode 3 = 1) | fo (MHz) | fc (MHz) |
|---|---|---|---|---|---|
| 1 1 | 1 | EN_B, EN_C | 2.857 | 1.75 | 1.5 |
| 1 0 | 2 | EN_B | 2 | 2.5 | 2.14 |
| 0 0 | 3 | none | 1 | 5 | 4.28 |

EN_B = S1 | S2 and EN_C = S2, so the unspecified code 0 1 gives mode 1. The
totals 1 : 2 : 2.857 are 7 : 14 : 20 units; the ideal capacitance a pole is
2.789, 5.578 and 7.958 pF differential (twice that a side) in modes 3, 2 and 1,
so that G = 75 uS gives fc = G/(2 pi C) = 1.5 MHz in mode 1.

## Cells

Every current is a multiple of the bias unit current I_U = 4.167 uA at tt, and
every device a whole number of "slices" of one unit, so the ratios hold over
process, supply and temperature.

### forcel_gm: G = 75 uS

An NMOS pair with split tails and a res_high_po degeneration resistor between
the sources, NMOS cascodes on the pair and long-L LVT PMOS loads, 20% of whose
current is steered by the node's CMFB. The cell is six slices: each side carries
6 I_U = 25 uA, 20 uA in the fixed load and 5 uA in the steered one.

- Input pair W=48 L=0.25: weak inversion for a low VGS (headroom at 1.62 V) and
  12 um2 against flicker noise; L=0.25 puts Cgs/gm under 0.1 ns, and the tails'
  drain capacitance cancels most of that lag.
- Tails, 6 slices of W=5.333 L=8 (W=32): gm/ID about 7, so their thermal noise,
  which reaches the output through R, stays small; 256 um2 against flicker.
- Degeneration: 7 equal res_high_po segments, w=1.41 l=3.76 (about 1.15 kOhm
  each with its head), R = 8.0 kOhm. G = 1/(R + 2/gm) with gm about 0.7 mS, and
  since the bias makes gm track 1/R of the same resistor, G tracks 1/R.
- Cascodes W=12 L=0.15 on VBC: they lift the NMOS side's output resistance far
  above the loads' with the short pair; L=0.15 keeps the pole at the pair's
  drain above 2 GHz.
- Fixed loads, 6 slices of W=14 L=6 LVT (W=84): long L for g_out (G/g_out about
  130 at tt), W/L = 14 for a Vdsat near 0.17 V, so Vds - Vdsat stays at or above
  0.1 V with the swing at 1.62 V.
- Steered loads, 6 slices of W=0.5 L=1.25 (W=3) on VCMFB, at the CMFB master's
  current density; a short L keeps the CM loop's gate line fast.

Sign: a rise of INP - INN pushes current out of OUTP and pulls it into OUTN.

### forcel_gmx: Gx = 7/6 G = 87.5 uS

The same cell with seven slices in place of six (every device 7/6 as wide:
input W=56, tails W=37.333, cascodes W=14, loads W=98, steered W=3.5) and a
degeneration of 6 segments in place of 7 (R = 6.9 kOhm). Each side carries
7 I_U = 29.17 uA. Gx/G = 7/6 follows from the counts, not from a tuned value.

### forcel_gm2, forcel_gm3, forcel_gm4: n/12 G for the fifth-order ladder

The fifth-order ladder's couplings are sums of G and of cells of n/12 G with n
dividing 84 (2/12, 3/12 and 4/12), so that each is made as forcel_gmx is: n
half slices of forcel_gm's devices and currents (input W=4n, cascodes W=n,
fixed loads W=7n, steered loads W=n/4) and 84/n degeneration segments (42, 28
and 21), so G_n/G = n/12 by count. No top uses them yet.

- The tails are a half slice's W/L (W=8n/3 at L=8 would be 5.333 um for n=2)
  at 1.5 times its W and L (W=4n, L=12): at the slice's size the kit's
  narrow-width effect held G 1.0 / 1.9 / 0.5% low at tt / ss / ff for n=2,
  0.27 / 0.58 / 0.08% for n=3 (scratch runs of blk_gms); at twice W and L the
  ratio was within 0.39%, but the tails' larger channel charge on the
  degenerated sources led by 0.4 to 0.7 ns at 5 MHz.
- Measured (blk_gms at the three corners, 2026-12-24): G_n against n/12 of
  forcel_gm's G within -0.29 to +0.16% (own row `gm_scaled_ratio`, 0.5%);
  phase lead 0.18 to 0.38 ns at 5 MHz, where forcel_gm is within 0.06 ns of
  zero; A0 78 to 124, against 106 to 141 for forcel_gm.

### forcel_bank: one node pair's capacitors

Grounded MIM banks, top plates on the node, two sides as separate devices (they
mismatch alone). Each side holds a base Ca (always in), Cb (in on EN_B) and Cc
(in on EN_C), and a six-bit trim array (see Trim). The switched parts are
switched at their bottom plates to VSS, so the node sees no switch junction
directly and an open switch leaves its plate floating near VSS:

- the Cb and Cc switches are NMOS sized at a fixed Ron*C, 5.25 um of width a pF
  (W=18.4 and 15.76 um, nf=8), each with a minimum PMOS from the complement
  line to make a transmission gate (it does little at VSS);
- the phase a switch adds is read at fo + fc of the mode in which it is on.

MIM is 2 fF/um2 on (w + 0.15)^2. Base units a side: Ca 4 of 16.52 um, Cb 6 of
16.79 um, Cc 4 of 19.44 um, set on the extraction so that code 29 keeps mode 1's
node total and the mode totals keep 20 : 14 : 7 at tt (doc/failures.md).

The transmission gate's PMOS does nothing at VSS, so an open part's bottom
plate has no DC path but the off devices' leakage: it floats, at a voltage set
by picoamperes (in simulation by ngspice's gmin across the junctions, about
VDD/2 at -40 C). This is harmless in silicon but it is the main reason the
whole filter's operating point is hard for ngspice (see Benches, Operating
points).

### forcel_pole: one complex pole, the layout core

Two forcel_gm (XGI, XGQ: the I and Q integrating cells), the cross pair of two
forcel_gmx (XXI: -Gx*VQ into the I node; XXQ: +Gx*VI into the Q node) and two
forcel_bank (XBI, XBQ). It is the drawn cell: 264.7 x 451.1 um (119,395 um2)
and 7,104 fF of wiring, with a ring of 40 dummy MIM units, unit pitches of 27 x
22 um for the bottom-plate tracks and shields, and a switch row (signoff run
`forcel_pole`, 2026-12-22 23:13 UTC). A VSS shield runs each side of every node
bus and node gate track, so node-to-node coupling is 1.3 fF or less.

### forcel_cmfb: one loop a node pair

Senses the node pair at the gates of differential difference pairs against VCM
and drives VCMFB, the gate line of the steered loads of every cell on that node.
Two paths meet at the master diode XM7, whose voltage is VCMFB:

- fast path: DDA pairs XM1 to XM4 (W=10 L=0.5, weak inversion at 4.2 uA, gm 73
  to 108 uS over corners; 5 um2 keeps their gate load on the node near 22 fF)
  steer their VCM-side current into XM7. The node capacitance is the loop's
  dominant pole, the VCMFB line (XM7's gm over about 0.25 pF of steered gates)
  the second, near 24 MHz at tt. Each side of a pair has its own tail of one
  VBN slice (4.2 uA, long L) and the two sources meet through XRDA or XRDB
  (res_high_po, 6.9 kOhm at tt, a lone kit deck), which lowers the pair's transconductance Gf to
  about four fifths of its gm; gm*R is held by the constant-gm bias, so the
  fraction holds over corners. The fastest loop (node 1, mode 3, code 0)
  crosses at 14.6 MHz at tt and 17.1 MHz at ff (blk_cmfb in the clean-clone
  .ci/run of 1fe56d9; 21.8 MHz at ff undegenerated, blk_cmfb on f28ee1c),
  further below the line pole. XM8, 1.5 times the master's W for 1.5 times its
  current, gives XM1/XM3 the drain voltage of XM2/XM4.
- integrating path: a small DDA XM11 to XM14 (W=2 L=4: 8 um2 for a 1.2 mV
  threshold sigma, the offset left at DC; 0.2 uA each) with a mirror load
  XM17/XM18 (W=4 L=12 LVT; Y sits within 25 mV of DY at tt in a scratch
  operating point of blk_cmfb, so both pairs see
  about the same drain voltage) charges XC1 (0.81 pF, 20 x 20 um, to VDD) at
  node Y; XM19 (W=1.6 L=1, Gt about 20 uS at 2.9 uA) turns Y into a current
  taken from XM7. Its tails are 1/8 of a VBN slice (0.4 uA), so Gy is low and
  XC1 small.

With Gf the fast pair's transconductance, Gy the integrating DDA's, Gt XM19's
and Ry the resistance at Y, the integrating path overtakes the fast one below

    fc = Gy*Gt / (2 pi C1 Gf)    (about 0.4 MHz)

and adds Gt*Gy*Ry/Gf to the DC loop gain, so the node's common mode settles at
VCM within this DDA's own offset. The slowest loop (node 2, mode 1, code 63)
crosses at 0.95 MHz at tt and 0.72 MHz at ss; XM19 is narrow so that fc stays
under it with the degenerated Gf (margin 56.5 degrees or more there; blk_cmfb
in the clean-clone .ci/run of 1fe56d9). Y's slew
rate (the DDA's tail current over C1) is kept: with C1 at 23 x 23 um or larger
the common mode of nodes 2 and 3 went into a limit cycle of several hundred mV
after the start-up ramp at ff_1v98_125 (current bench: the clean-clone .ci/run
of aa86de9 at 27 x 27 um, a scratch run at 23 x 23 um). A loop draws
4.27 I_U by design (17.8 uA at tt; the bench reads 3.89 to 4.18 I_U over
the three corners). Sign: a rise of the node common mode lowers the master's
current and raises XM19's, so VCMFB rises and the steered loads give less.

### forcel_bias: the constant-gm bias

A beta multiplier (K = 4) on res_high_po sets I_U = 4.167 uA at tt: a PTAT
current over R, so the cells' gm, and G with it, track 1/R. The NMOS pair MN1,
MN2 sits at L=4 in weak inversion (gm/ID about 21); L=4 holds the drain-voltage
effect on I_U to 2 to 4% over 1.62 to 1.98 V, and W=43 centres I_U at tt. The
string is 11 equal segments of the degeneration's own segment (w=1.41 l=3.76),
12.58 kOhm at tt, from SR0 to VSS; a lone copy of it in the benches reads
I_U = V(SR0)/R in the same run. The PMOS mirror unit is W=35 L=6 LVT, twice the
load's width for a Vdsat near 0.16 V. The bias draws 12.1 I_U by design, the
start-up included.

Its four lines, each from one reference of several I_U, so the lines charge
their 80 pF (VBN) and 150 pF (VBP) of gates in about 10 us:

- VBN: three PMOS units into a diode of three tail slices (12.5 uA);
- VBP: an NMOS of four tail slices on VBN pulls 4 I_U out of a diode of four load
  slices, so the loads come on with the tails and never ahead of them;
- VCM = (1 + RA1/RA2) VGS(XA), a shunt regulator of low impedance (39 kOhm) for
  the six CMFB's reference gates (under 1 pF; the preceding stage drives the
  inputs from its own copy of VCM) and up to 20 pF on the pin; XA (W=8 L=8 at
  about 3 uA) sits where its VGS hardly moves with temperature at a PTAT current:
  VCM 1.06 to 1.10 V over process, supply and temperature. The divider tap GA
  (RA1 parallel RA2, megohms, on XA's gate) is a second pole close to VCM's own;
  0.8 pF across RA1 (XCFA, the same as XCF) cancels it: phase margin 79.5 to
  81.6 degrees on the top's own load and 92.8 to 94.5 with 20 pF on the pin
  (vcm_loop, three corners, the clean-clone .ci/run of 1fe56d9);
- VBC = (1 + RC1/RC2) VGS(XB), XB the same device as XA, so VBC - VCM = 0.39 to
  0.43 V follows VGS and centres the cascode's drain between the input device's
  and its own saturation limits. It is fed by an LVT PMOS in weak inversion
  (W/L = 30, Vdsat about 0.09 V, mirrored from a tail slice), since VBC sits
  0.16 V under VDD at 1.62 V; 0.8 pF across RC1 removes the impedance peak that
  the divider's pole at GB made near 1.8 MHz.

Start-up, acting at DC: while VCM is low the weak MS1 (W=0.42 L=20, under 1 uA)
pulls X up and MS3 (W=0.5 L=20) draws 2 to 5 uA out of the core's PMOS diode PG,
a node of the core only: the core starts. MS2, 1.5 copies of MN1, pulls X down
as soon as the core conducts, and once VCM is up MS1 is off. The lines then
follow the core at set currents. Junction areas are single-finger estimates
(0.29 um of diffusion a side) until the block is drawn.

### forcel_ctrl: the mode and trim decode

EN_B = S1 | S2, EN_C = S2 and their complements, driven into the banks' switch
gates; for each trim bit k, TA_k = TRIM_k, TB_k = TRIM_k & EN_B,
TC_k = TRIM_k & EN_C and their complements: 40 static lines into the 16 bank
sides. The product path is `rtl/forcel_ctrl.sv` through the OpenROAD flow on
sky130hd with a 5% timing derate, its gate netlist written as SPICE of kit cells
by `flow/netlist_to_spice.py` into the committed `spice/forcel_ctrl.spice`,
which every deck simulates. The lines carry static levels, so the timing budget
is a loose 10 ns and the slew rule sizes the drivers (buf_2 to buf_8): a
tighter budget made the resizer choose buf_16 cells whose 1,580 transistors
slowed every whole-filter run (doc/failures.md).

## The top

`forcel` joins the bias, the decode, four poles, eight more forcel_gm (node 1's
second input cell, termination and feedback from node 2 on each path; node 3's
termination), a forcel_cmfb on each of the six node pairs, the node-matching
capacitors and estimated wiring.

Node-matching capacitors. Each node's fixed capacitance (cell junctions and
gates, CMFB inputs, wiring, the next stage on node 3) must be the same per pole,
so that the three node totals keep 1 : 2 : 1 in every mode. Without them the
nodecap bench read 489 fF a side per pole at node 1, 251 at node 2 (its two
poles share four cell inputs) and 473 at node 3 (tt, on the schematic,
`doc/failures.md`). Node 3 takes a MIM of 2.63 um a side (16 fF). Node 2 takes
`forcel_eq` on each side: an NMOS whose gate is the node and whose source,
drain and body are VSS, two fingers of W=4 L=8.66, about 530 fF at tt. The part
of node 1 it stands for (three more cell outputs, a cell input, a CMFB input,
wiring) moves with the MOS corner, not the MIM one: node 2's shortfall read
267.0 / 262.2 / 263.2 fF a pole at ss / tt / ff (nodecap on the drawn pole,
2026-12-23), where a MIM moves +12.8 / -12.0% and a gate in inversion
+0.7 / -0.9%. The gate sits at VCM, 0.4 V or more over its threshold at every
corner, so the node's swing keeps it in inversion; it has no DC path, so it
leaks nothing into the node's common mode and adds no noise; L=8.66 keeps the
channel's series loss under 1e-4 of the node's reactance at 5 MHz.

Estimated wiring between the poles, until the top is drawn: 30 fF a side on
nodes 1 and 2 (about 150 um of metal 2 to 4 at 0.2 fF/um) and 16 fF on node 3
(about 80 um).

The pins: the I and Q inputs and outputs, S1, S2, TRIM5 to TRIM0, VCM (a gate-only
reference for the preceding stage), VDD and VSS.

## Trim

The absolute fo follows G/C: G tracks 1/R of res_high_po and C is MIM, and both
have wide process corners. At 27 C and 1.8 V an ss part runs about 24% slow and
an ff part about 29% fast, so each part is trimmed.

The array. Each bank side has its base Ca, Cb and Cc at 0.626 of the untrimmed
MIM, and a six-bit binary array beside them. Bit k is three parts:

- A_k, in on T_k (every mode);
- B_k, in on T_k and EN_B;
- C_k, in on T_k and EN_C;

each 2^k least parts of 1.29% of its share's untrimmed MIM (least parts of
57.3, 72.2 and 61.9 fF a side for A, B and C), so one bit moves each mode's MIM
by the same fraction. Codes 0 to 63 span 0.626 to 1.439 of the untrimmed MIM;
code 29 is the untrimmed part. Bits 3 to 5 are unit copies.

Each part is switched at its bottom plate to VSS by a transmission gate: the
NMOS at the Cb switch's Ron*C (5.25 um a pF), the A parts' NMOS twice as wide
(they switch in mode 3, whose fo + fc is 9.3 MHz), and a minimum PMOS driven from
the bit's complement line.

One code a mode. The part of each node that is not MIM (about 1.2 pF a side a
pole: cell junctions and gates, the drawn wiring and shields, the plate-to-plate
capacitance over each unit) does not scale with the array, so one code cannot
centre all three modes. Each mode gets its own code: mode 1 the code whose fo is
nearest nominal; modes 2 and 3, of the two codes about nominal, the one whose
ratio to the trimmed fo1 is nearer 1.429 or 2.857, while fo stays within 1.5% of
nominal. The SoC stores the three codes and sets TRIM with S1 and S2.

Temperature. fo drifts about -5.3% at 125 C and +2.7% at -40 C against 27 C at
every process corner (res_high_po's temperature coefficient; the fo_drift row
reads -5.268 to +2.635%, signoff run `forcel` of 2026-12-22 23:29 UTC). The SoC
adds a fixed table of code offsets, one row a 15 C band, a product constant set
at tt (`TABLE` in `forcel/trim.py`, from `make trim-table`: the offset at each
band centre that brings fo back to its value at the trim point). A step moves fo
by a share that goes as 1/(49 + code), 1.16% at code 27, 1.50% at 10 and 0.87%
at 53 (mode 1, the trim bench at tt, ss and ff), because the fixed part of the
total is about 49 steps' worth of capacitance. So the table's offsets, set at
code 27, are scaled by (49 + code)/76 for a part at another code, rounded: an
ss part at code 10 takes -3 at 125 C where a tt part takes -4. With the offsets
unscaled, the ss part read +2.81% at 125 C and 1.98 V against the 2.5% row
(signoff sim trim, 2026-12-23).

The trim bench (`forcel/trimbench.py`, bench `trim`) finds each mode's code by
successive approximation over the six bits at 27 C and 1.8 V, then holds the
codes over temperature and supply with and without the table; the bank block
bench sweeps all 64 codes. For the trim's figures see the datasheet's trim
section.

## Budgets and measurements

The whole-filter figures below are from signoff run `forcel` of 2026-12-22
23:29 UTC (inputs of commit e6f571b, the drawn pole from its extraction, three
corners), which ran before the trim arrays and the trim decode. The figures of
the filter as it is now, with the trim arrays drawn, are in the README's
results table and the datasheet, which name their run. Block-bench figures
name their bench, corner and date.

| budget | value | measured | run |
|---|---|---|---|
| image rejection | >= 18 dB | 21.529 dB worst (90 samples a corner) | signoff run `forcel`, 2026-12-22 |
| fo2/fo1, fo3/fo1 | within 3% of 1.429, 2.857 | 1.4188 to 1.4291; 2.8104 to 2.8993 | same run |
| fo2/fo1, fo3/fo1 over supply and temperature (own) | within 1% | 1.4175 to 1.4307 (met); 2.8074 to 2.9007 (missed, `signoff/pending`) | same run |
| fo drift | within 12% | -5.268% worst | same run |
| supply current | <= 2 mA at tt | 1.4217 mA | same run |
| current between modes | <= 2% | 0.0008% | same run |
| THD, mode 1, 100 mV peak | <= -34 dBc | -68.017 dBc worst | same run |
| noise, 0.25 to 3.25 MHz | <= 200 uVrms (150 stretch) | 136.6 / 156.6 / 144.3 uVrms at tt / ss / ff | same run |
| node capacitance match | <= 0.5% | 0.462% worst | same run |
| start-up settle, 1 us ramp (own) | <= 20 us | 14.043 us worst | same run |
| start-up peak over idle (own) | <= 2 | 1.1818 worst | same run |
| behavioural model against transistors | within 2 dB | 0.033 dB worst | same run |
| Gx/G of the drawn pole | 7/6 within 1% | 1.1669 to 1.1676 | signoff run `forcel_pole`, 2026-12-22 |
| excess phase of forcel_gm | within +/-0.1 ns | -0.02 to +0.04 ns at three corners; -0.08 to +0.04 ns at 1.62 V and 125 C | forcel_gm block bench, stand-in bias, 2026-12-22 |
| forcel_gm DC gain A0 | >= 100 | 106 at ss_1v62_m40; 82 / 77 / 66 at 1.62 V and 125 C at ss / tt / ff process (listed in `signoff/pending`) | forcel_gm block bench on the real bias, 2026-12-22 |
| forcel_gm NEF | <= 5 | 4.6 to 5.2 at 1 MHz, 11 to 12 at 100 kHz (1.62 V, 125 C) (listed in `signoff/pending`) | forcel_gm block bench, stand-in bias, 2026-12-22 |
| headroom Vds - Vdsat with the swing | >= 0.1 V | at ss_1v62_m40: input 0.182, cascode 0.316, tail 0.150, load 0.282 V; at 1.62 V and 125 C the tail reads 0.054 to 0.074 V (listed in `signoff/pending`) | forcel_bias block bench, real cells, 2026-12-22 |
| CM loops, every mode at trim codes 0, 29 and 63 | phase margin >= 45 degrees | 51.7 degrees or more, DC loop gain 68.4 dB or more, CM kicks -43.6 dB after 2 us | blk_cmfb, three corners, the clean-clone .ci/run of 1fe56d9 |
| CM error | within 20 mV | 3.6 / 3.7 / 3.7 mV worst over 30 samples at tt / ss / ff | ac bench with 30 samples, 2026-12-22 |
| bias regulators and core | phase margin >= 45 degrees | rows `bias_*_loop_phase_margin*` of the README's results table | their run |
| bias current | <= 60 uA at tt | listed in `signoff/pending` | |
| bank mode ratios with the trim array | 1 : 2 : 2.857 | the datasheet's trim section | its run |

## The behavioural model

`forcel/model.py` holds the filter's node equations with both sides of every
node explicit; `forcel/modelbench.py` (bench `model`) fits its parameters at
each corner and compares it with the transistors.

Nodes. The I and Q paths each have nodes 1 to 3, and each node is a differential
pair with sides p and n: twelve single-ended voltages, named as in the netlist of
the top (I1P I1N I2P I2N OUTIP OUTIN, then the same for Q). The inputs INI and INQ
are ideal differential voltages at the input cells' gates.

Cells. Every transconductor instance of the netlist is one row of the model's
topology (16 forcel_gm, 8 forcel_gmx), written as the netlist writes it: inputs INP
INN, outputs OUTP OUTN. With v = v(INP) - v(INN) and e_p, e_n the mismatch draws
of the cell's two output sides:

    i into OUTP = +g (1 + e_p) (v - a3 v^3)        i into OUTN = -g (1 + e_n) (v - a3 v^3)

(a rise of INP - INN pushes current out of the cell into OUTP, the netlist's
sign), in AC delayed by tau: g -> g exp(-j w tau). Each output side has 2 gout to
ground (gout is the differential output conductance) and cout; each input side
has cin (not on the filter's inputs, which are ideal sources). The cell's noise
is an input-referred differential voltage of density sv_white (1 + f_corner/f).

Banks. Each forcel_pole has one bank per path (XBI, XBQ), per side to ground: ca
fixed; cb on in modes 1 and 2 (EN_B) and cc in mode 1 (EN_C), each in series with
its switch's on-resistance when on (admittance s C / (1 + s C R)) and showing
cb_off or cc_off when off. One mismatch draw a bank side scales all of that
side's capacitors. Node 2 holds two poles, so two banks a path.

Trim. At code n each share is its value at code 29 plus (n - 29) steps: dca,
dcb, dcc. The steps are the drawn pole's: the pole bench's deck
(`benches/pole.sp`) runs again at codes 0 and 63, and each share's step is its
change between them over 63, so the trim parts' bottom-plate wiring is in it.
With the steps of the lone schematic bank, which lacks that wiring, the
model's mode-3 code at ff_1v98_125 lay two steps from the transistors' (the
model_trim_code row, signoff run `forcel` of 2026-12-23 05:23 UTC). The drawn array is not quite straight: at code 29 the shares sit 0.16,
0.60 and 1.26 steps (ca, cb, cc) above the line through codes 0 and 63 (model
bench, tt_1v80_27, 2026-12-23).

Each node side has c_fixed[k] to ground (wiring, trims, the next stage on node 3:
what is neither a bank nor a cell's cin or cout), and each node pair a common-mode
conductance g_cm: i_p = i_n = -g_cm (v_p + v_n) / 2.

c_fixed is built from parts, none of them read from the whole filter: the CMFB's
sensed inputs from its lone deck (`benches/model/cmfb.sp`, Im(Y)/w at mode 1's fo,
inputs at VCM driven differentially); the top's wire loads (its capacitors to VSS)
and its node equalisers, read from the netlist of `forcel`; an equaliser is any
cell or kit device of the top on one filter node whose other pins are VDD, VSS,
VCM or a bias line (a MIM today, a cell of MOS capacitance alike), and each kind
is read alone at the run's corner, Im(Y)/w with its node held at VCM from the
real bias (`benches/model/equaliser.sp`); on node 3 the next stage, forcel_gm's cin
from the cells deck and the capacitors read from `benches/harness.sp`. The cells
deck's outputs carry a CMFB, so its share comes off the cells' cout; the pole
bench's node holds the pole's own CMFB, which comes off the bank with the cells,
and the drawn pole's own node wiring stays in the bank's ca. Its input wiring (about
47 fF a side at tt) is in the cin of its input cells XGI and XGQ, read from the
drawn pole with its nodes held at VCM (`benches/model/polein.sp`). The filter's nodecap
bench is a check only: node_cap_residual_pct is the worst of the model's node
capacitances against it (row model_node_cap_residual).

With C the node capacitances, G the node conductances and T(w) the cells'
transconductances, the AC state equation is

    (j w C + Y_banks(w) + G - T(w)) v = T_in(w) u

solved with numpy over frequencies and mismatch draws at once. Like the
transistor bench, it runs twice, with INI alone and INQ alone driven by a unit
differential source, and forms H+, H- and M with the product's
response.sequences_from_unit_runs. Figures come from forcel.response (fo, fc,
image rejection, input-referred noise) and forcel.post (THD), so they have the
benches' definitions.

Transients (THD, IM3) run on the 6 differential states. The common mode is
taken as held exactly (g_cm -> infinity), so each node pair's KCL is projected on
its differential part: (C_p + C_n)/4 dv_d/dt = (i_p - i_n)/2. The banks are pure
capacitors there (switch resistance left out: its phase is about 0.1 degree at fo),
and tau enters through its first-order term, g v(t - tau) ~ g (v - tau dv/dt) on
the linear part of each cell (the AC's exp(-j w tau) becomes 1 - j w tau); the
cubic is not delayed. Fixed-step RK4.

Units are SI throughout (S, F, Ohm, s, Hz, V^2/Hz, 1/V^2).

signoff runs the model bench as a `command` bench once per corner (signoff/forcel.toml, bench
`model`). Every deck includes the run's header ($SIGNOFF_HEADER: models, corner,
temperature, supply) and netlist ($SIGNOFF_NETLIST: every listed cell, the drawn
forcel_pole as its extraction), so the filter it simulates is the one signed off.
Nothing is read from another bench's results and nothing is cached: each run
simulates all it uses, in its own folder under $SIGNOFF_DIR.

Figures (stdout, `name = value`): irr_error_db, the model's mode-1 image rejection
minus the transistors', once for the plain filter and once for each fixture (the
locked model_agreement row); fo_error_pct per mode; noise_error_pct; irr_sigma_ratio
(the model's spread over the transistors' samples); fixture_drop_db; and the
figures of both beside each other. Lines without `=` on stdout say what each
figure is; the fit's details go to stderr. The run also leaves its fitted
parameters (model_params.json) and a summary (model_figures.json) in $SIGNOFF_DIR.

Fixtures. The mode-1 pole node is about 16 pF a side, its bank about 14.8 pF a
side, and Gx is 87.5 uS. The two large fixtures (6.4 pF on each side of I node 1;
35 uS from Q node 1 into I node 1) take an ideal filter from 22.1 dB to about
18.5 and 16.7 dB (the model's own figures), so a model that ignored them would
miss `model_agreement`'s 2 dB; the small one, 0.445 pF (3% of a bank side) on
one side, moves the rejection by a few mdB only (its mirror term M is about
-48 dB at fo).

### The trim over a spread of parts

The trim bench shows the trim at three process corners. `forcel/spread.py`
(printed by `make model`, stated in the datasheet with its run) trims 1,000
parts drawn between them on the model: a figure of the model, not of
transistors. The three corners' fitted parameters are its only inputs.

A part has three draws, MOS, res and cap, each normal with the corners at 3
sigma and clipped there: +1 is the ss corner's parameter, -1 the ff corner's,
0 tt's, and a parameter lies on the straight line between tt and the corner on
its side. Which draw moves which parameter:

- res: every transconductance G, of the cells and of the drawn pole's cells.
  The constant-gm bias sets G as 1/R of res_high_po, so each corner's G is
  first brought to 27 C by res_high_po's own law (post.expected_res_ratio);
  what remains of the corner's G, supply and MOS included, follows the draw.
- cap: the bank's shares and steps a code, and each node's fixed capacitance
  (its MIM equalisers; a MOS equaliser would follow MOS).
- MOS: the cells' output conductance, input and output capacitance and excess
  delay, the CMFB's conductance and the switches' resistance, each at its
  corner's own temperature and supply.
- temperature: G alone, as 1/R of res_high_po from 27 C; the capacitors and
  the rest keep their 27 C values. Supply is not drawn: the figures are at 1.8 V.

Each part also takes its own mismatch draw (model.draw_mismatch, tt's
sigmas). fo is read on all parts at once, from |H+| of the model's node
equations (a positive-sequence input, the -3 dB points against the peak,
forcel.response's definition, to within 0.01%). The search is forcel.trim's
own successive approximation, run on all parts in step, then forcel.trim's
choice of codes a part; over temperature each mode's code takes the table's
offset (trim.with_offset) at each 15 C band centre from -40 to 125 C. It prints
the share of parts whose trimmed fo lies within 1.5% and whose trimmed
fo2/fo1 and fo3/fo1 lie within 1% at 27 C and 1.8 V, and the share whose fo
lies within 2.5% at every temperature and mode, with the run of each corner's
parameters. What it leaves out: the supply, any temperature dependence but
res_high_po's, and a corner's MOS and res not being separable in its fit
(each corner moves them together; a part draws them apart).

## Benches

Every filter bench includes `benches/harness.sp`: the top, the trim code as
`.param trim` (29 untrimmed), quadrature sources on VCM through 1 kOhm a side
(noiseless), a lone copy of the bias string fed 4.1667 uA, and on each output
the next stage (a forcel_gm and 50 fF a side) on its own supply and references.

The specification's corners pair slow transistors with res_high_po and MIM
high and fast with them low. `signoff/forcel_cross.toml` runs the ac bench at
the two crossings, slow transistors with the passives low at 1.62 V and 125 C
and fast with them high at 1.98 V and -40 C, for its rows
`fo_ratio_mode2_cross` and `fo_ratio_mode3_cross` (the 3% windows of fo2/fo1
and fo3/fo1). fo3/fo1 misses at the first (2.7682 in the clean-clone .ci/run
of 1fe56d9; listed in `signoff/pending` with its attempts).

Each post step (`forcel/post.py`) first checks the operating point: the supply
current over I_U of the same run within 339.6 +/-6.6% (5 sigma of its spread
over 37 runs a corner, every corner: ac bench with 30 samples at the three
corners, 2026-12-22), and every node pair's common mode within
20 mV of VCM. A constant-gm bias moves its own current by about -30% and +45%
between the slow-cold and fast-hot corners, so the current is judged as a ratio
to I_U, never against a fixed window. On a wrong operating point a post prints
why and no figure.

| bench | deck | prints |
|---|---|---|
| ac | `benches/ac.sp`: each mode, I alone then Q alone, 100 kHz to 20 MHz | `fo_mhz`, `fc_mhz`, `irr_db`, `fo_abs_err_pct` a mode; `fo2_over_fo1`, `fo3_over_fo1` |
| drift | `benches/drift.sp`: the corner's state, then 27 C and 1.8 V in the same run, each proved by a lone res_high_po and a supply read-back | `fo_drift_pct` a mode |
| current | `benches/current.sp`: one transient from a 10 us VDD ramp, modes 1, 2, 3 from 0, 50 and 70 us | `idd_ma` a mode, `idd_mode_delta_pct` |
| thd | `benches/thd.sp`: mode 1, 100 mV peak differential in quadrature at 1.75 MHz, harmonics 2 to 5 over the last 4 periods | `thd_dbc` on I and on Q |
| noise | `benches/noise.sp`: .noise in mode 1, referred as equal independent sources on I and Q, 2 S_out,I / (\|H+\|^2 + \|H-\|^2) over 0.25 to 3.25 MHz | `vn_in_uvrms` |
| nodecap | `benches/nodecap.sp`: a differential current into each node pair in turn at each mode's fo; the 6 x 6 impedance matrix, inverted, gives each pair's own capacitance with the others at AC ground; a lone bank gives the bank's share | `fixed_n1_ff` to `fixed_n3_ff`, `node_cap_spread_pct` a mode; `cap_ratio_21`, `cap_ratio_31` and their errors |
| startup | `benches/startup.sp`: mode 1 from a 1 us VDD ramp, every node at 0 V | `startup_idd_ma`, `startup_idd_over_iu`, `startup_cm_worst_mv` whatever the state; for a working state `startup_peak_over_idle`, `startup_settle_us` |
| startup_slow | `benches/startup_slow.sp`: the same from a 1 ms ramp | the same names |
| pole | `benches/pole.sp`: the pole alone with its bias and CMFBs; H^-1 = Y/G gives Gx/G | `pole_gx_over_g` (each cross pair), `pole_fo_mhz` a mode |
| model | `forcel/modelbench.py`: block decks of every cell, the fit of `forcel/model.py`, the filter on transistors, three I/Q-error fixtures (`benches/model/fixtures.sp`), the trim search on transistors | `irr_error_db`, `fo_error_pct`, `fc_error_pct`, `noise_error_pct`, `fixture_drop_db`, `irr_yield_pct`, `irr_q001_db`, `irr_sigma_ratio`, THD and IM3, `trim_code_error_steps`, `op_iterations_max` |
| trim | `forcel/trimbench.py` on `benches/trim.sp` | `trim_code`, `trim_fo_err_pct`, `trim_fo2_over_fo1`, `trim_fo3_over_fo1`, `trim_irr_db`, `trim_node_match_pct`, `trim_fo_table_err_pct`, `trim_fo_plain_err_pct`, `op_iterations_max` |
| blk_gm | `benches/blocks/forcel_gm.sp`: one cell on the real bias, a stand-in CMFB master | headroom of each device, `g_us`, `delay_5mhz_ns`, `delay_10mhz_ns`, `gout_us`, `a0`, `nef`, `nef_100k` |
| blk_gms | `benches/blocks/forcel_gms.sp`: forcel_gm and the three scaled cells on one input pair and the real bias, each with its own outputs at VCM | `g_unit_us`, `g_ratio_err_pct` (one a scaled cell), `delay_5mhz_ns_gmN`, `a0_gmN` |
| blk_cmfb | `benches/blocks/forcel_cmfb.sp`: the I path's three node pairs with their real cells and banks, loop gain by two injections at VCMFB in each mode at codes 0, 29, 63; kicks at code 29 | `cm_phase_margin_deg` and each loop's margin, unity gain, lowest phase and DC gain; `kick_cm_db_2us*`, `kick_dm_db_2us*` |
| blk_bias | `benches/blocks/forcel_bias.sp`: the bias on the filter's line loads, two real cells at the swing's corner; DC VDD sweeps and ramps of 1 us to 1 ms | `iu_ua`, `ibias_ua`, line voltages, `headroom_*_v`, `dc_*`, `settle_us_*` and peaks a ramp |
| blk_bias_loops | `benches/blocks/forcel_bias_loops.sp`: a checked copy of the bias with its VCM, VBC and core loops opened | `{vcm,vbc,core}_loop_phase_margin_deg`, unity gain, DC and peak loop gain |
| vcm_loop | `forcel/vcmloop.py` on `benches/vcm_loop.sp`: the whole filter with the bias's VCM loop opened at XA's gate, on the top's own VCM load and with 20 pF on the pin | `own_phase_margin_deg`, `pin_phase_margin_deg`, each with unity gain, DC and peak loop gain |
| blk_bank | `benches/blocks/forcel_bank.sp` | each mode's capacitance, ratios, switch phase |
| blk_ctrl | `benches/blocks/forcel_ctrl.sp` | `t_en_max_ns`, `decode_errors` |
| ctrl_rtl, ctrl_flow | `rtl/run_tb.sh`, `flow/run_flow.sh` | decode failures; setup and hold slack, DRC and antenna counts, netlist freshness |

### Operating points

A whole-filter deck holds about 2,400 kit MOSFETs and the drawn poles' 14,000
capacitors. ngspice's `rusage` on the ac deck (2026-12-23, signoff sim ac at
the three corners): about 6 s of subcircuit expansion and 2 s of parsing,
1,667 MB at its peak, about 30 ms a Newton iteration when every device is
evaluated and about 10 ms during gmin stepping (bypass), about 1.6 s an AC
sweep of 185 points. ngspice gives direct Newton 100 iterations (itl1); where
it fails it steps gmin, about 400 to 650 more.

Every deck but the start-up and current benches includes
`benches/nodeset.sp` after the harness:

- design values, rounded to 50 mV, for VCM and the bias's lines and core, the
  twelve filter nodes at VCM, and the six CMFB lines and integrator nodes a
  steered load's VSG under VDD;
- 1 TOhm from every node to ground (ngspice's `rshunt`). The nodes whose only
  DC path runs through off devices, the bank's open bottom plates and the
  decode's series stacks, otherwise have only ngspice's junction gmin and
  picoamperes of subthreshold current, and direct Newton stalls on them. 1 pS
  is gmin's own value and about 1e-6 of a filter node's output conductance;
  image rejection moves by 0.001 dB or less, fo by up to 0.14% in mode 3, whose
  open plates' level (and their junctions) it sets (doc/failures.md).

The start-up benches keep neither, since they show that the circuit leaves its
dead state by itself; the current bench starts from a VDD ramp (`uic`). The
CMFB block bench has the same `rshunt`, so its kick's transient starts from a
converged operating point.

With both, direct Newton converges in 35 to 89 iterations at every 27 C and
125 C point of the grid, in every mode (one ff mismatch sample in two took
282), and fails at every -40 C point (500 to 750 by gmin stepping; signoff sim
ac at the three corners with the grid and 2 samples, 2026-12-23). At -40 C the
start converges (36 iterations at tt, -40 C, 1.62 V) only with the bias core,
the CMFB lines, the decode's outputs and the bottom plates near their converged
values, and the core's diodes sit 0.05 to 0.15 V from their 27 C values (NG
0.607 against 0.558 V at tt), while a deck's nodesets are read before its
temperature is known: ngspice's parameters have no temperature. The count
stays an open row (own rows `op_iterations`, `op_iterations_grid`). At
ff_1v98_125 about half the mismatch draws still fail in some mode; the decode's
inner nets are among the nodes that must be held there, and the decode alone,
as the flow writes it, fails direct Newton in 12 of 20 draws at ff, 125 C
(doc/failures.md).

Operating points a run, and each deck prints `op_iterations_max` from ngspice's
`rusage totiter` after each analysis (`opiter.txt`, forcel.post.op_iterations):

| deck | operating points |
|---|---|
| ac | 6: each `ac` computes its own, kept as the mode's operating point (`keepopinfo`), so no separate `op`; ngspice has no way to reuse one across an `alter` of an AC source in a nonlinear circuit (its `noopac` acts only on linear ones) |
| drift | 14: an `op` and six `ac` in each of the two states |
| thd | 1: the transient's own |
| acmode | 2: one mode's two `ac` |
| noise | 4: an `op`, the `noise` and two `ac` |
| nodecap | 19: an `op` and one single-point `ac` a drive and mode |
| current, startup, startup_slow | none: transients from a VDD ramp (`uic`) |
| model | as above for the filter decks it runs; 3 a fixture or sample deck |
| trim | one a sweep of its sessions |

`make test` runs signoff's jobs and the command benches' ngspice slots
(forcel/slots.py) from the machine's memory and cores: 1,700 MB a run, 2 GB
kept, one job a core (8 jobs and 5 slots on 24 GB and 8 cores).

### How the benches read their figures

- ac: the sweep, 100 kHz to 20 MHz at 80 points a decade, holds every mode's
  band at every corner; H+, H- and M come from the I-alone and Q-alone runs by
  superposition (`forcel/response.py`).
- drift: the supply changes by `alter` and the temperature by `option`; a lone
  res_high_po (10 uA into a long segment) and a supply read-back, saved with
  each state's operating point, prove both states before fo_drift_pct prints.
- current: S2 falls at 50 us and S1 at 70 us, in 10 ns (only capacitors
  switch); each mode's current is its mean over the mode's last 10 us, after
  the operating-point check at the end of the mode.
- thd: 50 mV peak a side on I and on Q in quadrature, 2.5 us of settling (the
  prototype's slowest pole decays with 0.21 us in mode 1), then 2 whole
  periods, at steps of a 64th of a period, so the transient's points are the
  FFT's grid (no interpolation). The Q tone starts a quarter period late, so
  every source is at DC at t = 0 and the check reads the transient's own
  operating point, its first point. Against 4 ns steps and 4 periods: THD
  within 0.12 dB at tt_1v80_27 (-68.04 against -67.92 dBc) and 0.35 dB at
  ss_1v62_m40, where it sits near -76 dBc (scratch runs of the bench's deck,
  2026-12-23); the row's limit is -34 dBc.
- acmode (`make sim`): the ac bench's two runs in one mode (`--at mode=N`),
  S1 and S2 from the mode; its post reads the mode back from their levels.
- noise: the 1 kOhm source resistors are noiseless, so the bench reads Forcel's
  own noise; H+ and H- come from AC runs of the same run on the same grid.
- nodecap: each drive goes into P and out of N, so the CMFB sees no common
  mode. The lone bank's enables follow S1 and S2 as the decode does; its top
  plates are held at VCM through 1 GOhm (negligible against the bank's 10 kOhm
  at fo), and its share subtracted leaves each node's fixed capacitance.
- startup, startup_slow: the settled current is the mean over the run's last
  20 us; settling is the time from the start of the ramp after which the current
  stays within 1% of it. Steps of 50 ns (1 us ramp) read the peak within 0.1% of
  10 ns steps. These benches print the alive figure whatever the state, so a
  dead or stuck bias fails their rows.
- pole: each node carries 26.7 kOhm a side to VCM (a quarter of G,
  differential) to set the lone pole's DC gain; it adds to the node's loss only.
  A differential current into each pair gives Z = Y^-1, and a common-mode
  current into the I pair the CMFB's hold on the node.

### Block benches

- blk_gm: the real bias makes VBN, VBC, VBP and VCM; the CMFB's output is a
  stand-in diode at the steered loads' design current; inputs and outputs sit at
  VCM. G and the excess delay come from the short-circuit output current, the
  output conductance from the outputs driven differentially, NEF from the
  input-referred density against 4kT/G (1 for a resistor of 1/G). Run with
  `--schematic`: its headroom table probes devices by name.
- blk_bias: the filter's own devices load each line: the tails of 16 forcel_gm,
  8 forcel_gmx and 6 forcel_cmfb on VBN (about 80 pF), the fixed loads of the 24
  cells on VBP (about 150 pF), the 48 cascode gates on VBC, and the six CMFB's
  reference gates on VCM, which drives no input (the preceding stage does). One
  forcel_gm and one forcel_gmx are real cells held at the swing's corner (inputs
  and outputs at VCM +/- 0.1 V). The tails' and loads' drains sit on probes that
  ramp with VDD, so the probes' currents are what the bias gives the filter. The
  working state is the `op` at the corner's VDD (I_U, the bias current over I_U
  within 5% of 12.1, the start-up off, every line in its window); the DC
  up-sweep and every ramp must end on it. Settling is the last time any of I_U,
  the tail and load currents (1%), VCM or VBC (5 mV) leaves its working value.
- blk_bias_loops: the bias has three loops of more than one device, each opened
  at one wire: the VCM regulator between its divider tap GA and XA's gate; the
  VBC regulator between GB (with its 0.8 pF) and XB's gate; and the core at NG,
  between the drains (MN1, MP4) and the gates (MN1, MN2, MS2), since the K = 4
  loop is positive and below unity alone and closes round MN1's diode. The
  other loops are single diodes. The cell cannot be opened from outside, so the
  deck holds a copy with the three wires brought out, checked against the cell
  in the same run (operating point within 10 uV, response of every node to the
  supply within 0.01%); a copy that no longer matches prints no figure. Its
  lines carry the filter's gates alone, so VCM's load there is not the top's:
  the VCM loop's rows read the vcm_loop bench.
- vcm_loop (`forcel/vcmloop.py`, `benches/vcm_loop.sp`): the VCM loop in the
  whole filter, mode 1, code 29. The run's netlist is copied with XA's gate
  moved from GA to a new node GAX, and a 0 V source GA to GAX and a 0 A source
  into GA close the wire, so the operating point is the filter's own; a voltage
  and a current injection give the loop gain (Tian). Twice: with the top's own
  load on VCM, nothing on the pin, and with 20 pF on the pin, the ends of the
  datasheet's VCM row.
- blk_cmfb: the three node pairs of the I path, each with its own CMFB: node 1
  with four forcel_gm, one wired as the termination so a differential kick has
  its restoring conductance, and one forcel_gmx on one bank; node 2 with two
  forcel_gm and two forcel_gmx on two banks, the heaviest loop (no differential
  restoring conductance of its own, so it takes the CM kick only); node 3 with
  two forcel_gm (one the termination) and one forcel_gmx on one bank, the
  lightest. The Q loops are the same circuits and the I/Q cross terms are
  differential, so the I path's three loops stand for all six. The banks are
  real, their switches driven by ideal levels for the mode and code, so the
  loop sees the switches' resistance. The node-matching capacitors, the next
  stage and the wiring are left out: each loop is a little faster here than in
  the filter.
- blk_bank: both sides of a lone bank driven by their own AC sources at the
  node common mode, Y = -I/V; C = Im(Y)/w at the mode's fo, the switch phase 90
  degrees less the angle of Y at fo + fc (3.25, 4.64, 9.28 MHz). One code for A,
  B and C, as the decode sets it (TB_k = T_k and EN_B, TC_k = T_k and EN_C,
  complements VDD less the line). Every mode sweeps the 64 codes; a step is
  C(code + 1) - C(code), and its smallest and largest over the mean step print
  once a mode. Ideal 0.15 pF a side stand for the rest of the node, so totals
  and ratios refer to a whole node; the drawn wiring is not in it.
- blk_ctrl: 18 codes of S1 S2 TRIM, 25 ns each with 1 ns edges (the mode codes
  at trim 0, 29 and 63, the unspecified 01, and a walking one in mode 1), into
  the filter's 8 banks with their nodes at the common mode. Levels are read at
  the end of each code against the mode and trim tables; delays run from each
  input edge's midpoint to the last VDD/2 crossing of every output.
- Loop gain (blk_cmfb and blk_bias_loops): Middlebrook's general method in
  Tian's two runs at the break, a series voltage injection and then a shunt
  current injection, T = (Tv*Ti - 1)/(Tv + Ti + 2), exact with both sides
  loading the break. T is the return ratio, positive at low frequency for a
  negative-feedback loop (checked at the sweep's start, else the margin prints
  0). Phase margin: 180 degrees plus the unwrapped phase of T at each crossing
  of |T| = 1, the lowest of them; no crossing prints 0. `cm_phmin_deg` is the
  lowest phase below the first unity-gain frequency: above -180 degrees the
  loop is not conditionally stable (the integrating path gives T two poles and a
  zero below the crossover).
- Kicks (blk_cmfb, code 29): a 10 ns current pulse of charge C*dV into each
  side, C the mode's nominal node capacitance: +50 mV on both sides (CM), +/-100
  mV (DM); the figure is the largest per-side deviation over 2.0 to 2.5 us after
  the kick against its peak, in dB.

### Model decks

`forcel/modelbench.py` runs these with the run's header and netlist (the drawn
pole as its extraction):

- `benches/model/cells.sp`: forcel_gm and forcel_gmx alone, each on the real
  bias with its own CMFB, outputs held at VCM by 0 V sources: G of each side and
  the excess delay, output conductance and capacitance, input capacitance, the
  input-referred noise, and the cubic from a DC sweep of a purely differential
  input (the n input mirrors the p input about VCM).
- `benches/model/bank.sp`: one bank in each of the four enable states at
  1.75 MHz; the increment each enable adds gives its capacitor with its
  switch's on-resistance, Y = jwC / (1 + jwCR).
- `benches/pole.sp` (the pole bench's deck) at codes 29, 0 and 63: the drawn
  pole's node capacitance in each mode, the bank's shares and their steps.
- `benches/model/equaliser.sp`: one kind of the top's node equalisers alone
  on the real bias, its node held at VCM: Im(Y)/w at 1.75 MHz. The model bench
  puts the instance in from the top's netlist (the filter node becomes `node`).

Both command benches run ngspice through `forcel/benchrun.py`: the decks with
the run's header and netlist, batch runs, the pipe-mode sessions on
`benches/trim.sp` and the trim search on transistors. Every whole-filter run
counts its operating points' Newton iterations: a batch deck writes
`rusage totiter` to opiter.txt after each operating point, a session asks it
after each op and ac; each bench prints the largest as `op_iterations_max`.
- `benches/model/mismatch.sp`: 8 forcel_gm, 8 forcel_gmx and 8 banks, each a
  separate instance so each draws its own mismatch (a copy made with m would
  share one draw), with the kit's mismatch on and a fixed seed a run.
- `benches/model/fixtures.sp`: the filter in mode 1 with a known I/Q error
  placed around the product, never in its netlist: `fx_c1p`, `fx_c1n`, a
  capacitor on each side of I node 1; `fx_g1`, a transconductance from Q node 1
  into I node 1 beside pole P1's cross pair. The model is given the same
  element.

## Layout

The pole is drawn by Magic scripts with the kit's device generators and no router; what each script draws:

### The pole's drawing script (layout/forcel_pole.tcl)

```
forcel_pole: one complex pole of Forcel, the layout core. Run from the
project's root by `make layout`:
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/forcel_pole.tcl
It draws the two blocks, places the transconductors above the banks, joins
them through a short channel, labels every port of the pole in the top cell
and writes build/layout/forcel_pole.gds.

forcel_pole_gm   (layout/forcel_pole_gm.tcl)   XGI XGQ XXI XXQ, I and Q
interleaved about the block's centre (ABBA slots)
forcel_pole_bank (layout/forcel_pole_bank.tcl) XBI XBQ, one unit-MIM array
in common centroid inside a ring of dummies, switches below,
its gate lines out to the left edge

Channel: six met3 tracks between the blocks, one a net; each block's met4
port drops straight onto its net's track through via3. A transconductor drop
spans from its block down to its own track and a bank drop from its block up
to its own, so where two drops of different nets share an x range the bank
net's track must lie below the transconductor net's: OQP under OIP and OQN
under OIN (checked below before anything is drawn).
```

### The banks' floor plan (layout/forcel_pole_bank.tcl)

```
forcel_pole_bank: the I and Q capacitor banks of one complex pole, with their
six-bit trim arrays (XBI on OIP/OIN, XBQ on OQP/OQN), drawn in Magic with the
kit's device generators. `source` this file, then call draw_forcel_pole_bank:
it loads the cell, draws it and returns.

Floor plan (um, lower left at 0,0):
- one array of MIMs (sky130_fd_pr__cap_mim_m3_1), 8 active columns x 22
rows, one unit a slot, inside a ring of dummy units (both plates on VSS);
- a column holds one node only; a side's 44 slots sit in two columns
mirrored about the array centre, in the order
col  0   1   2   3   4   5   6   7
IP  QP  IN  QN  QN  IN  QP  IP
so every node's centroid is at the centre in x; the L column of a side
is IP 0, QP 1, QN 4, IN 5, the R column IP 7, QP 6, QN 3, IN 2, so the
parts held by one column only have one centroid for I and for Q;
- rows 6 to 21 hold the base shares and trim bits 4 and 5, each in pairs
of rows mirrored about their centre (the R column is the L column
upside down), so every part of more than one unit is common centroid in
x and y; rows 0 to 5 hold the parts of one unit (bits 0 to 3), next to
the switches, so their bottom-plate feeds stay short;
- every column has the same rows, so each part is common centroid I
against Q; P against N the parts of two or more units;
- bottom plates: a met3 tab under each unit drops through via2 to its
net's met2 track, fifteen a column on a 1 um pitch; a net in both
columns of a side joins through a met1 line under the bottom dummy row;
- top plates: a met4 strap through each column, a stack of seven met5
lines over row 21 (VSS OIP OIN VSS OQP OQN VSS), each node line dropping
to its two columns and to its met4 port on the top edge;
- switch region below the array: each column switches ten nets, each in
a 2.5 um slot (its feed, a transmission-gate PMOS, a one-finger NMOS);
tracks reach their slots through met3 jogs stepped so none crosses;
under the switches 40 met1 gate lines, NMOS gates above, PMOS gates
below, each reached by a met2 stub from its device.
Ports: top edge met4 OIP OIN OQP OQN VDD VSS; left edge met1 EN_B EN_C
TA0..5 TB0..5 TC0..5 (NMOS gates) and EN_BB EN_CB TAB0..5 TBB0..5 TCB0..5.
```

### The transconductors' floor plan (layout/forcel_pole_gm.tcl)

```
forcel_pole_gm: the transconductor half of the Forcel pole (one complex pole).
XGI, XGQ (forcel_gm) and XXI, XXQ (forcel_gmx) with the pole's connections.
Drawn with the kit's device generators; `source` this file, then call
draw_forcel_pole_gm. It loads the cell, draws it and returns; it writes nothing.

Floor plan (bottom to top): VSS rail, tails, S channel, degeneration
resistors, input pairs, gate channel, D channel, cascodes, VBC, node buses,
steered loads, fixed loads, VDD rail. Node nets and VDD/VSS leave at the
bottom edge on met4; inputs and biases enter at the top edge on met3.

Matching: eight slots, each holding one half of one transconductor, in the
order GI GQ XI XQ | XQ XI GQ GI, mirrored about the block centre, so the two
halves of every device (and the I and Q copies) share the block's centroid.
Inside a slot the M1-side column (M1 M3 M5 M8 M10, node OUTN) and the
M2-side column (M2 M4 M6 M7 M9, node OUTP) swap sides in the mirror slot.
Wiring: met1 device straps, met2 horizontal tracks, met3 vertical column
lines, met4 long verticals (ports). Every node line and bus has its twin.
```

### The pole bench (benches/pole.sp)

Forcel pole bench: the complex pole alone (forcel_pole, the drawn core), biased by forcel_bias and held at VCM by a forcel_cmfb on each node pair, as in the filter. The pole's node equations (differential, C the node's capacitance, g its loss): (sC + g) VI = G*AI - Gx*VQ        (sC + g) VQ = G*AQ + Gx*VI Two AC runs a mode, the I input alone and the Q input alone, give the 2 x 2 transfer H = V/A at the mode's fo; forcel.post pole inverts it: H^-1 = Y/G, whose off-diagonal terms are +Gx/G (XXI, into the I node) and -Gx/G (XXQ), and whose diagonal's imaginary part is wC/G, so the pole frequency Gx/(2 pi C) follows. Two more a mode, a differential AC current into one node pair at a time (into P, out of N), give the impedance matrix Z = Y^-1 itself, and a common-mode current into the I pair the CMFB's hold on the node: the model bench (forcel.modelbench) reads the node capacitance Im(Y)/w, the drawn cells' own G (Y H) and Gx from them. Enables and trim lines are ideal sources here: the mode decode is not part of the pole. The pole (its extraction, or with --schematic its cells) comes from signoff.
