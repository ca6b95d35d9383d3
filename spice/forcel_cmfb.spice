* forcel_cmfb: common-mode feedback of one node pair (see doc/design.md, Cells)
.subckt forcel_cmfb INP INN VCM VCMFB VBN VDD VSS
* ---- fast path
* DDA pairs: weak inversion at 4.2 uA; 5 um2, about 22 fF on the node
XM1  DS INP SA1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2  VCMFB VCM SA VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3  DS INN SB1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4  VCMFB VCM SB VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* split tails, 1 VBN slice a side: long L
XM5  SA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5.333 l=8 ad=1.547 as=1.547 pd=11.246 ps=11.246
XM5B SA1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5.333 l=8 ad=1.547 as=1.547 pd=11.246 ps=11.246
XM6  SB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5.333 l=8 ad=1.547 as=1.547 pd=11.246 ps=11.246
XM6B SB1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5.333 l=8 ad=1.547 as=1.547 pd=11.246 ps=11.246
* degeneration: fastest loop under the line pole
XRDA SA1 SA VSS sky130_fd_pr__res_high_po w=0.35 l=6
XRDB SB1 SB VSS sky130_fd_pr__res_high_po w=0.35 l=6
* master diode, the steered loads' W/L: line pole near 24 MHz
XM7  VCMFB VCMFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1.5x the master for 1.5x its current: equal drain voltages
XM8  DS DS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1.25 ad=1.31 as=1.31 pd=9.58 ps=9.58
* ---- integrating path
* DDA pairs: 8 um2 for a 1.2 mV offset sigma; 0.2 uA each
XM11 Y INP TA VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12 DY VCM TA VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13 Y INN TB VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM14 DY VCM TB VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tails, 1/8 of a VBN slice: low Gy keeps C1 small
XM15 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.667 l=8 ad=0.19 as=0.19 pd=1.91 ps=1.91
XM16 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.667 l=8 ad=0.19 as=0.19 pd=1.91 ps=1.91
* mirror load: Y near DY, 48 um2 against offset
XM17 DY DY VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM18 Y DY VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Y to current: Gt about 20 uS, fc under the slowest loop
XM19 VCMFB Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
* integrating capacitor, 0.81 pF to VDD: Y's slew kept
XC1  Y VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends forcel_cmfb
