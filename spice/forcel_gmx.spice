* forcel_gmx: the cross-coupling transconductor of Forcel, Gx = 7/6 G = 87.5 uS (architecture section 2).
* NMOS pair with split tails and a res_high_po degeneration resistor between the
* sources; an NMOS cascode on the pair gives the DC gain with a short input device
* (DR2); long-L LVT PMOS loads, 20% of whose current is steered by the node's
* CMFB (DR5, DR8).
*
* It is forcel_gm with seven slices of the same unit in place of six, and a
* degeneration resistor of 6 equal segments in place of 7, so Gx/G = 7/6 by
* construction (each device 7/6 as wide, the resistor 6/7). Bias references held by forcel_bias, per slice:
*   VBN   gate of an nfet_01v8 W=5.333 L=8 diode carrying I_U = 4.167 uA
*   VBP   gate of a pfet_01v8_lvt W=17.5 L=6 diode carrying I_U
*   VBC   cascode gate; VCMFB from the node's forcel_cmfb (master W=3 L=1.25 at 5.7 uA)
* so each side carries 7 I_U = 29.17 uA: 23.33 uA in the fixed load, 5.83 uA steered.
* Gx = 1/(R + 2/gm) with R = 6.9 kOhm and gm ~ 0.8 mS.
* Junction areas are single-finger estimates (0.29 um of diffusion a side); the
* drawn core replaces them.
*
* Sign: a rise of INP-INN pushes current out of OUTP and pulls it into OUTN.
.subckt forcel_gmx INP INN OUTP OUTN VBN VBC VBP VCMFB VDD VSS
* input pair, 7 slices: L=0.25 puts Cgs/gm below 0.1 ns, which the tails' drain capacitance
* cancels (net delay within +/-0.05 ns, DR2); W=56 for weak inversion: low VGS for
* headroom at 1.62 V and 14 um2 against flicker noise
XM1  D1 INP S1 VSS sky130_fd_pr__nfet_01v8 w=56 l=0.25 ad=16.24 as=16.24 pd=112.58 ps=112.58
XM2  D2 INN S2 VSS sky130_fd_pr__nfet_01v8 w=56 l=0.25 ad=16.24 as=16.24 pd=112.58 ps=112.58
* split tails, 7 slices of W=5.333 L=8: gm/ID ~7 keeps their thermal noise, which
* reaches the output through R, small; 299 um2 keeps their flicker noise small (DR4)
XM3  S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=37.333 l=8 ad=10.83 as=10.83 pd=75.25 ps=75.25
XM4  S2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=37.333 l=8 ad=10.83 as=10.83 pd=75.25 ps=75.25
* degeneration R = 6 equal res_high_po segments (the same segment as forcel_gm's), w=1.41 l=3.76 (1.15 kOhm each with
* its head): with 2/gm it sets Gx = 87.5 uS and tracks 1/R of the bias resistor
XR1  S1 R1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR2  R1 R2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR3  R2 R3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR4  R3 R4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR5  R4 R5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR6  R5 S2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
* NMOS cascodes: raise the NMOS side's output resistance far above the loads' with
* the short pair; L=0.15 keeps the pole at the pair's drain above 2 GHz (DR2)
XM5  OUTN VBC D1 VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM6  OUTP VBC D2 VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
* fixed loads, 7 slices of W=14 L=6 LVT (0.8 I_U each, 23.3 uA): long L for g_out
* (G/g_out ~130 at tt), W/L = 14 for Vdsat ~0.17 V so that Vds - Vdsat >= 0.1 V
* with the swing at 1.62 V (DR8)
XM7  OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=98 l=6 ad=28.42 as=28.42 pd=196.58 ps=196.58
XM8  OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=98 l=6 ad=28.42 as=28.42 pd=196.58 ps=196.58
* steered loads, 7 slices of W=0.5 L=1.25 (5.83 uA, 20% of the load) at the CMFB
* master's density; short L keeps the gate node of the CM loop fast (DR5)
XM9  OUTP VCMFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1.25 ad=1.02 as=1.02 pd=7.58 ps=7.58
XM10 OUTN VCMFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1.25 ad=1.02 as=1.02 pd=7.58 ps=7.58
.ends forcel_gmx
