* forcel_gm4: scaled transconductor, 4/12 G (see doc/design.md, Cells)
.subckt forcel_gm4 INP INN OUTP OUTN VBN VBC VBP VCMFB VDD VSS
* input pair, 4 half slices of forcel_gm's: same density, weak inversion
XM1 D1 INP S1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 D2 INN S2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
* split tails, 4 half slices: 4/12 of the unit's current;
* W and L 1.5 times the slice's: narrow width held G 1 to 1.9% low
XM3 S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM4 S2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
* degeneration, 21 segments of forcel_gm's: 4/12 G by count
XR1 S1 R1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR2 R1 R2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR3 R2 R3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR4 R3 R4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR5 R4 R5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR6 R5 R6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR7 R6 R7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR8 R7 R8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR9 R8 R9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR10 R9 R10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR11 R10 R11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR12 R11 R12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR13 R12 R13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR14 R13 R14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR15 R14 R15 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR16 R15 R16 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR17 R16 R17 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR18 R17 R18 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR19 R18 R19 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR20 R19 R20 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR21 R20 S2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
* cascodes: the unit's density, drain pole above 2 GHz
XM5 OUTN VBC D1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 OUTP VBC D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* fixed loads, 4 half slices: long L for g_out
XM7 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=6 ad=8.12 as=8.12 pd=56.58 ps=56.58
XM8 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=6 ad=8.12 as=8.12 pd=56.58 ps=56.58
* steered loads, 4 half slices: CMFB master's density
XM9 OUTP VCMFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 OUTN VCMFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends forcel_gm4
