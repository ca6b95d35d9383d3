* forcel_gm: unit transconductor, G = 75 uS (see doc/design.md, Cells)
.subckt forcel_gm INP INN OUTP OUTN VBN VBC VBP VCMFB VDD VSS
* input pair: L=0.25 for Cgs/gm under 0.1 ns; W=48, weak inversion, flicker
XM1  D1 INP S1 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM2  D2 INN S2 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58
* split tails, 6 slices: low gm/ID, 256 um2 against noise
XM3  S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM4  S2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* degeneration, 7 segments: G tracks 1/R of the bias string
XR1  S1 R1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR2  R1 R2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR3  R2 R3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR4  R3 R4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR5  R4 R5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR6  R5 R6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR7  R6 S2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
* cascodes: output resistance; L=0.15 keeps the drain pole above 2 GHz
XM5  OUTN VBC D1 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM6  OUTP VBC D2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* fixed loads, 6 slices, 20 uA: long L for g_out, Vdsat near 0.17 V
XM7  OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=84 l=6 ad=24.36 as=24.36 pd=168.58 ps=168.58
XM8  OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=84 l=6 ad=24.36 as=24.36 pd=168.58 ps=168.58
* steered loads, 6 slices, 5 uA: CMFB master's density, fast gate line
XM9  OUTP VCMFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM10 OUTN VCMFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends forcel_gm
