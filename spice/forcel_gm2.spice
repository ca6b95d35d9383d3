* forcel_gm2: scaled transconductor, 2/12 G (see doc/design.md, Cells)
.subckt forcel_gm2 INP INN OUTP OUTN VBN VBC VBP VCMFB VDD VSS
* input pair, 2 half slices of forcel_gm's: same density, weak inversion
XM1 D1 INP S1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 D2 INN S2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* split tails, 2 half slices: 2/12 of the unit's current;
* W and L 1.5 times the slice's: narrow width held G 1 to 1.9% low
XM3 S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 S2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
* degeneration, 42 segments of forcel_gm's: 2/12 G by count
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
XR21 R20 R21 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR22 R21 R22 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR23 R22 R23 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR24 R23 R24 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR25 R24 R25 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR26 R25 R26 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR27 R26 R27 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR28 R27 R28 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR29 R28 R29 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR30 R29 R30 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR31 R30 R31 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR32 R31 R32 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR33 R32 R33 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR34 R33 R34 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR35 R34 R35 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR36 R35 R36 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR37 R36 R37 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR38 R37 R38 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR39 R38 R39 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR40 R39 R40 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR41 R40 R41 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR42 R41 S2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
* cascodes: the unit's density, drain pole above 2 GHz
XM5 OUTN VBC D1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 OUTP VBC D2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fixed loads, 2 half slices: long L for g_out
XM7 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=6 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM8 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=6 ad=4.06 as=4.06 pd=28.58 ps=28.58
* steered loads, 2 half slices: CMFB master's density
XM9 OUTP VCMFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 OUTN VCMFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends forcel_gm2
