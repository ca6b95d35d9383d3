* forcel_gmx: cross-coupling transconductor, Gx = 7/6 G (see doc/design.md, Cells)
.subckt forcel_gmx INP INN OUTP OUTN VBN VBC VBP VCMFB VDD VSS
* input pair, 7 slices: L=0.25 for Cgs/gm under 0.1 ns; W=56, weak inversion
XM1  D1 INP S1 VSS sky130_fd_pr__nfet_01v8 w=56 l=0.25 ad=16.24 as=16.24 pd=112.58 ps=112.58
XM2  D2 INN S2 VSS sky130_fd_pr__nfet_01v8 w=56 l=0.25 ad=16.24 as=16.24 pd=112.58 ps=112.58
* split tails, 7 slices: low gm/ID, 299 um2 against noise
XM3  S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=37.333 l=8 ad=10.83 as=10.83 pd=75.25 ps=75.25
XM4  S2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=37.333 l=8 ad=10.83 as=10.83 pd=75.25 ps=75.25
* degeneration, 6 segments of forcel_gm's: Gx/G = 7/6 by count
XR1  S1 R1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR2  R1 R2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR3  R2 R3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR4  R3 R4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR5  R4 R5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR6  R5 S2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
* cascodes: output resistance; L=0.15 keeps the drain pole above 2 GHz
XM5  OUTN VBC D1 VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM6  OUTP VBC D2 VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
* fixed loads, 7 slices, 23.3 uA: long L for g_out, Vdsat near 0.17 V
XM7  OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=98 l=6 ad=28.42 as=28.42 pd=196.58 ps=196.58
XM8  OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=98 l=6 ad=28.42 as=28.42 pd=196.58 ps=196.58
* steered loads, 7 slices, 5.83 uA: CMFB master's density, fast gate line
XM9  OUTP VCMFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1.25 ad=1.02 as=1.02 pd=7.58 ps=7.58
XM10 OUTN VCMFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1.25 ad=1.02 as=1.02 pd=7.58 ps=7.58
.ends forcel_gmx
