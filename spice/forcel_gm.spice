* forcel_gm: the unit transconductor of Forcel, G = 75 uS (architecture section 2).
* NMOS pair with split tails and a res_high_po degeneration resistor between the
* sources; an NMOS cascode on the pair gives the DC gain with a short input device
* (DR2); long-L LVT PMOS loads, 20% of whose current is steered by the node's
* CMFB (DR5, DR8).
*
* The cell is six "slices" of one unit: forcel_gmx is the same cell with seven, and
* the degeneration resistor is 7 (here) against 6 (there) equal segments, so
* Gx/G = 7/6 by construction. Bias references held by forcel_bias, per slice:
*   VBN   gate of an nfet_01v8 W=5.333 L=8 diode carrying I_U = 4.167 uA
*   VBP   gate of a pfet_01v8_lvt W=17.5 L=6 diode carrying I_U
*   VBC   cascode gate; VCMFB from the node's forcel_cmfb (master W=3 L=1.25 at 5.7 uA)
* so each side carries 6 I_U = 25 uA: 20 uA in the fixed load, 5 uA steered.
* G = 1/(R + 2/gm) with R = 8.0 kOhm and gm ~ 0.7 mS.
* Junction areas are single-finger estimates (0.29 um of diffusion a side); the
* drawn core replaces them.
*
* Sign: a rise of INP-INN pushes current out of OUTP and pulls it into OUTN.
.subckt forcel_gm INP INN OUTP OUTN VBN VBC VBP VCMFB VDD VSS
* input pair: L=0.25 puts Cgs/gm below 0.1 ns, which the tails' drain capacitance
* cancels (net delay within +/-0.05 ns, DR2); W=48 for weak inversion: low VGS for
* headroom at 1.62 V and 12 um2 against flicker noise
XM1  D1 INP S1 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM2  D2 INN S2 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58
* split tails, 6 slices of W=5.333 L=8: gm/ID ~7 keeps their thermal noise, which
* reaches the output through R, small; 256 um2 keeps their flicker noise small (DR4)
XM3  S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM4  S2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* degeneration R = 7 equal res_high_po segments, w=1.41 l=3.76 (1.15 kOhm each with
* its head): with 2/gm it sets G = 75 uS and tracks 1/R of the bias resistor
XR1  S1 R1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR2  R1 R2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR3  R2 R3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR4  R3 R4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR5  R4 R5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR6  R5 R6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR7  R6 S2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
* NMOS cascodes: raise the NMOS side's output resistance far above the loads' with
* the short pair; L=0.15 keeps the pole at the pair's drain above 2 GHz (DR2)
XM5  OUTN VBC D1 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM6  OUTP VBC D2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* fixed loads, 6 slices of W=14 L=6 LVT (0.8 I_U each, 20 uA): long L for g_out
* (G/g_out ~130 at tt), W/L = 14 for Vdsat ~0.17 V so that Vds - Vdsat >= 0.1 V
* with the swing at 1.62 V (DR8)
XM7  OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=84 l=6 ad=24.36 as=24.36 pd=168.58 ps=168.58
XM8  OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=84 l=6 ad=24.36 as=24.36 pd=168.58 ps=168.58
* steered loads, 6 slices of W=0.5 L=1.25 (5 uA, 20% of the load) at the CMFB
* master's density; short L keeps the gate node of the CM loop fast (DR5)
XM9  OUTP VCMFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM10 OUTN VCMFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends forcel_gm
