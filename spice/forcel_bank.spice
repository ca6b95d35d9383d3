* forcel_bank: one node pair's grounded capacitor bank with its six-bit trim array
.subckt forcel_bank TP TN EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD VSS
* two sides, separate devices: they mismatch alone
XSP TP EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD VSS forcel_bank_side
XSN TN EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD VSS forcel_bank_side
.ends forcel_bank

* one side, node T to VSS; MIM 2 fF/um2 on (w + 0.15)^2
.subckt forcel_bank_side T EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD VSS
* ---- base shares, 0.626 of the untrimmed MIM
* Ca base 2.223 pF, always in: less the node's fixed part
XCA T VSS sky130_fd_pr__cap_mim_m3_1 w=16.52 l=16.52 mult=4 m=4
* Cb base 3.443 pF on EN_B, six units: three a column; with Ca and Cc, set
* on the extracted filter at tt so code 29 keeps mode 1's total, fo2/fo1 is
* 1.4286 and fo3/fo1 2.865 (centred between ss and ff in its 3% row)
XCB T BB sky130_fd_pr__cap_mim_m3_1 w=16.79 l=16.79 mult=6 m=6
* Cc base 3.070 pF on EN_C
XCC T BC sky130_fd_pr__cap_mim_m3_1 w=19.44 l=19.44 mult=4 m=4
* Ron*C of the old Cb switch: 5.25 um a pF
* every NMOS one finger, drain and source 0.29 um
XMNB BB EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=18.4 l=0.15 nf=1
+ ad=5.336 pd=37.38 as=5.336 ps=37.38
* transmission-gate PMOS, minimum: no drive at VSS
XMPB BB EN_BB VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XMNC BC EN_C VSS VSS sky130_fd_pr__nfet_01v8 w=15.76 l=0.15 nf=1
+ ad=4.57 pd=32.1 as=4.57 ps=32.1
XMPC BC EN_CB VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
* ---- trim: bit k is 2^k least parts, 1.29% of each share's untrimmed MIM
* A 57.3 fF, B 72.2 fF, C 61.9 fF least parts; bits 3 to 5 in unit copies
* A switches twice the Ron*C width: first to switch in mode 3
* A parts, in on T_k
XCA0 T BA0 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 mult=1 m=1
XNA0 BA0 TA0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1
+ ad=0.174 pd=1.78 as=0.174 ps=1.78
XPA0 BA0 TAB0 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XCA1 T BA1 sky130_fd_pr__cap_mim_m3_1 w=7.42 l=7.42 mult=1 m=1
XNA1 BA1 TA1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1
+ ad=0.348 pd=2.98 as=0.348 ps=2.98
XPA1 BA1 TAB1 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XCA2 T BA2 sky130_fd_pr__cap_mim_m3_1 w=10.56 l=10.56 mult=1 m=1
XNA2 BA2 TA2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1
+ ad=0.696 pd=5.38 as=0.696 ps=5.38
XPA2 BA2 TAB2 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XCA3 T BA3 sky130_fd_pr__cap_mim_m3_1 w=14.99 l=14.99 mult=1 m=1
XNA3 BA3 TA3 VSS VSS sky130_fd_pr__nfet_01v8 w=4.82 l=0.15 nf=1
+ ad=1.398 pd=10.22 as=1.398 ps=10.22
XPA3 BA3 TAB3 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XCA4 T BA4 sky130_fd_pr__cap_mim_m3_1 w=14.99 l=14.99 mult=2 m=2
XNA4 BA4 TA4 VSS VSS sky130_fd_pr__nfet_01v8 w=9.64 l=0.15 nf=1
+ ad=2.796 pd=19.86 as=2.796 ps=19.86
XPA4 BA4 TAB4 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XCA5 T BA5 sky130_fd_pr__cap_mim_m3_1 w=14.99 l=14.99 mult=4 m=4
XNA5 BA5 TA5 VSS VSS sky130_fd_pr__nfet_01v8 w=19.28 l=0.15 nf=1
+ ad=5.591 pd=39.14 as=5.591 ps=39.14
XPA5 BA5 TAB5 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
* B parts, in on T_k and EN_B
XCB0 T BB0 sky130_fd_pr__cap_mim_m3_1 w=5.86 l=5.86 mult=1 m=1
XNB0 BB0 TB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XPB0 BB0 TBB0 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XCB1 T BB1 sky130_fd_pr__cap_mim_m3_1 w=8.35 l=8.35 mult=1 m=1
XNB1 BB1 TB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 nf=1
+ ad=0.2204 pd=2.1 as=0.2204 ps=2.1
XPB1 BB1 TBB1 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XCB2 T BB2 sky130_fd_pr__cap_mim_m3_1 w=11.87 l=11.87 mult=1 m=1
XNB2 BB2 TB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.52 l=0.15 nf=1
+ ad=0.4408 pd=3.62 as=0.4408 ps=3.62
XPB2 BB2 TBB2 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XCB3 T BB3 sky130_fd_pr__cap_mim_m3_1 w=16.84 l=16.84 mult=1 m=1
XNB3 BB3 TB3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.04 l=0.15 nf=1
+ ad=0.8816 pd=6.66 as=0.8816 ps=6.66
XPB3 BB3 TBB3 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XCB4 T BB4 sky130_fd_pr__cap_mim_m3_1 w=16.84 l=16.84 mult=2 m=2
XNB4 BB4 TB4 VSS VSS sky130_fd_pr__nfet_01v8 w=6.08 l=0.15 nf=1
+ ad=1.763 pd=12.74 as=1.763 ps=12.74
XPB4 BB4 TBB4 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XCB5 T BB5 sky130_fd_pr__cap_mim_m3_1 w=16.84 l=16.84 mult=4 m=4
XNB5 BB5 TB5 VSS VSS sky130_fd_pr__nfet_01v8 w=12.14 l=0.15 nf=1
+ ad=3.521 pd=24.86 as=3.521 ps=24.86
XPB5 BB5 TBB5 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
* C parts, in on T_k and EN_C
XCC0 T BC0 sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41 mult=1 m=1
XNC0 BC0 TC0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XPC0 BC0 TCB0 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XCC1 T BC1 sky130_fd_pr__cap_mim_m3_1 w=7.72 l=7.72 mult=1 m=1
XNC1 BC1 TC1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1
+ ad=0.1885 pd=1.88 as=0.1885 ps=1.88
XPC1 BC1 TCB1 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XCC2 T BC2 sky130_fd_pr__cap_mim_m3_1 w=10.97 l=10.97 mult=1 m=1
XNC2 BC2 TC2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1
+ ad=0.377 pd=3.18 as=0.377 ps=3.18
XPC2 BC2 TCB2 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XCC3 T BC3 sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58 mult=1 m=1
XNC3 BC3 TC3 VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=1
+ ad=0.754 pd=5.78 as=0.754 ps=5.78
XPC3 BC3 TCB3 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XCC4 T BC4 sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58 mult=2 m=2
XNC4 BC4 TC4 VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=1
+ ad=1.508 pd=10.98 as=1.508 ps=10.98
XPC4 BC4 TCB4 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XCC5 T BC5 sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58 mult=4 m=4
XNC5 BC5 TC5 VSS VSS sky130_fd_pr__nfet_01v8 w=10.4 l=0.15 nf=1
+ ad=3.016 pd=21.38 as=3.016 ps=21.38
XPC5 BC5 TCB5 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
.ends forcel_bank_side
