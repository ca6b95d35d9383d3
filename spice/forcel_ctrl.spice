* forcel_ctrl: Forcel's mode and trim decode, the gate netlist of its OpenROAD flow
* GENERATED FILE, do not edit: written by flow/netlist_to_spice.py (make ctrl CTRL_WRITE=1)
* from the flow's 6_final.v, on these sources:
*   rtl/forcel_ctrl.sv  sha256 d1f7795686b21da5
*   flow/config.mk  sha256 6f4a66626448bf0d
*   flow/constraint.sdc  sha256 8830dfee4ff62528
*   flow/corner_slack.tcl  sha256 fa71807de594b61f
* logic cells: 83 (6 and2_1, 7 buf_1, 22 buf_2, 10 buf_4, 3 buf_6, 6 buf_8, 2 clkbuf_1, 7 inv_1, 6 nand2_1, 1 nor2_1, 6 o21a_1, 6 o21ai_1, 1 or2_2); physical-only dropped: none

.subckt forcel_ctrl S1 S2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD VSS
* _04_: inv_1, drives net16
x_04_ net7 VSS VSS VDD VDD net16 sky130_fd_sc_hd__inv_1
* _05_: inv_1, drives net15
x_05_ net6 VSS VSS VDD VDD net15 sky130_fd_sc_hd__inv_1
* _06_: inv_1, drives net14
x_06_ net5 VSS VSS VDD VDD net14 sky130_fd_sc_hd__inv_1
* _07_: inv_1, drives net13
x_07_ net4 VSS VSS VDD VDD net13 sky130_fd_sc_hd__inv_1
* _08_: inv_1, drives net12
x_08_ net3 VSS VSS VDD VDD net12 sky130_fd_sc_hd__inv_1
* _09_: inv_1, drives net17
x_09_ net8 VSS VSS VDD VDD net17 sky130_fd_sc_hd__inv_1
* _11_: or2_2, drives net9
x_11_ net2 net1 VSS VSS VDD VDD net9 sky130_fd_sc_hd__or2_2
* _14_: nor2_1, drives net10
x_14_ net129 net130 VSS VSS VDD VDD net10 sky130_fd_sc_hd__nor2_1
* _16_: o21a_1, drives net28
x_16_ net129 net130 net7 VSS VSS VDD VDD net28 sky130_fd_sc_hd__o21a_1
* _17_: o21ai_1, drives net22
x_17_ net129 net130 net7 VSS VSS VDD VDD net22 sky130_fd_sc_hd__o21ai_1
* _18_: o21a_1, drives net27
x_18_ net129 net130 net6 VSS VSS VDD VDD net27 sky130_fd_sc_hd__o21a_1
* _19_: o21ai_1, drives net21
x_19_ net129 net130 net6 VSS VSS VDD VDD net21 sky130_fd_sc_hd__o21ai_1
* _20_: o21a_1, drives net26
x_20_ net129 net1 net5 VSS VSS VDD VDD net26 sky130_fd_sc_hd__o21a_1
* _21_: o21ai_1, drives net20
x_21_ net129 net1 net5 VSS VSS VDD VDD net20 sky130_fd_sc_hd__o21ai_1
* _22_: o21a_1, drives net25
x_22_ net129 net1 net4 VSS VSS VDD VDD net25 sky130_fd_sc_hd__o21a_1
* _23_: o21ai_1, drives net19
x_23_ net129 net1 net4 VSS VSS VDD VDD net19 sky130_fd_sc_hd__o21ai_1
* _24_: o21a_1, drives net24
x_24_ net129 net1 net3 VSS VSS VDD VDD net24 sky130_fd_sc_hd__o21a_1
* _25_: o21ai_1, drives net18
x_25_ net129 net1 net3 VSS VSS VDD VDD net18 sky130_fd_sc_hd__o21ai_1
* _26_: nand2_1, drives net34
x_26_ net7 net129 VSS VSS VDD VDD net34 sky130_fd_sc_hd__nand2_1
* _27_: and2_1, drives net40
x_27_ net7 net129 VSS VSS VDD VDD net40 sky130_fd_sc_hd__and2_1
* _28_: nand2_1, drives net33
x_28_ net6 net129 VSS VSS VDD VDD net33 sky130_fd_sc_hd__nand2_1
* _29_: and2_1, drives net39
x_29_ net6 net129 VSS VSS VDD VDD net39 sky130_fd_sc_hd__and2_1
* _30_: nand2_1, drives net32
x_30_ net5 net129 VSS VSS VDD VDD net32 sky130_fd_sc_hd__nand2_1
* _31_: and2_1, drives net38
x_31_ net5 net129 VSS VSS VDD VDD net38 sky130_fd_sc_hd__and2_1
* _32_: nand2_1, drives net31
x_32_ net4 net129 VSS VSS VDD VDD net31 sky130_fd_sc_hd__nand2_1
* _33_: and2_1, drives net37
x_33_ net4 net129 VSS VSS VDD VDD net37 sky130_fd_sc_hd__and2_1
* _34_: nand2_1, drives net30
x_34_ net3 net129 VSS VSS VDD VDD net30 sky130_fd_sc_hd__nand2_1
* _35_: and2_1, drives net36
x_35_ net3 net129 VSS VSS VDD VDD net36 sky130_fd_sc_hd__and2_1
* _36_: o21a_1, drives net29
x_36_ net129 net130 net8 VSS VSS VDD VDD net29 sky130_fd_sc_hd__o21a_1
* _37_: o21ai_1, drives net23
x_37_ net129 net130 net8 VSS VSS VDD VDD net23 sky130_fd_sc_hd__o21ai_1
* _38_: nand2_1, drives net35
x_38_ net8 net129 VSS VSS VDD VDD net35 sky130_fd_sc_hd__nand2_1
* _39_: and2_1, drives net41
x_39_ net8 net129 VSS VSS VDD VDD net41 sky130_fd_sc_hd__and2_1
* _40_: inv_1, drives net11
x_40_ net129 VSS VSS VDD VDD net11 sky130_fd_sc_hd__inv_1
* input1: clkbuf_1, drives net1
xinput1 S1 VSS VSS VDD VDD net1 sky130_fd_sc_hd__clkbuf_1
* input2: clkbuf_1, drives net2
xinput2 S2 VSS VSS VDD VDD net2 sky130_fd_sc_hd__clkbuf_1
* input3: buf_1, drives net3
xinput3 TRIM0 VSS VSS VDD VDD net3 sky130_fd_sc_hd__buf_1
* input4: buf_1, drives net4
xinput4 TRIM1 VSS VSS VDD VDD net4 sky130_fd_sc_hd__buf_1
* input5: buf_1, drives net5
xinput5 TRIM2 VSS VSS VDD VDD net5 sky130_fd_sc_hd__buf_1
* input6: buf_1, drives net6
xinput6 TRIM3 VSS VSS VDD VDD net6 sky130_fd_sc_hd__buf_1
* input7: buf_1, drives net7
xinput7 TRIM4 VSS VSS VDD VDD net7 sky130_fd_sc_hd__buf_1
* input8: buf_1, drives net8
xinput8 TRIM5 VSS VSS VDD VDD net8 sky130_fd_sc_hd__buf_1
* place100: buf_2, drives TBB0
xplace100 net18 VSS VSS VDD VDD TBB0 sky130_fd_sc_hd__buf_2
* place101: buf_2, drives TBB1
xplace101 net19 VSS VSS VDD VDD TBB1 sky130_fd_sc_hd__buf_2
* place102: buf_2, drives TBB2
xplace102 net20 VSS VSS VDD VDD TBB2 sky130_fd_sc_hd__buf_2
* place103: buf_2, drives TBB3
xplace103 net21 VSS VSS VDD VDD TBB3 sky130_fd_sc_hd__buf_2
* place104: buf_2, drives TBB4
xplace104 net22 VSS VSS VDD VDD TBB4 sky130_fd_sc_hd__buf_2
* place105: buf_2, drives TBB5
xplace105 net23 VSS VSS VDD VDD TBB5 sky130_fd_sc_hd__buf_2
* place106: buf_2, drives TB0
xplace106 net24 VSS VSS VDD VDD TB0 sky130_fd_sc_hd__buf_2
* place107: buf_4, drives TB1
xplace107 net25 VSS VSS VDD VDD TB1 sky130_fd_sc_hd__buf_4
* place108: buf_4, drives TB2
xplace108 net26 VSS VSS VDD VDD TB2 sky130_fd_sc_hd__buf_4
* place109: buf_4, drives TB3
xplace109 net27 VSS VSS VDD VDD TB3 sky130_fd_sc_hd__buf_4
* place110: buf_6, drives TB4
xplace110 net28 VSS VSS VDD VDD TB4 sky130_fd_sc_hd__buf_6
* place111: buf_8, drives TB5
xplace111 net29 VSS VSS VDD VDD TB5 sky130_fd_sc_hd__buf_8
* place112: buf_2, drives TCB0
xplace112 net30 VSS VSS VDD VDD TCB0 sky130_fd_sc_hd__buf_2
* place113: buf_2, drives TCB1
xplace113 net31 VSS VSS VDD VDD TCB1 sky130_fd_sc_hd__buf_2
* place114: buf_2, drives TCB2
xplace114 net32 VSS VSS VDD VDD TCB2 sky130_fd_sc_hd__buf_2
* place115: buf_2, drives TCB3
xplace115 net33 VSS VSS VDD VDD TCB3 sky130_fd_sc_hd__buf_2
* place116: buf_2, drives TCB4
xplace116 net34 VSS VSS VDD VDD TCB4 sky130_fd_sc_hd__buf_2
* place117: buf_2, drives TCB5
xplace117 net35 VSS VSS VDD VDD TCB5 sky130_fd_sc_hd__buf_2
* place118: buf_2, drives TC0
xplace118 net36 VSS VSS VDD VDD TC0 sky130_fd_sc_hd__buf_2
* place119: buf_4, drives TC1
xplace119 net37 VSS VSS VDD VDD TC1 sky130_fd_sc_hd__buf_4
* place120: buf_4, drives TC2
xplace120 net38 VSS VSS VDD VDD TC2 sky130_fd_sc_hd__buf_4
* place121: buf_4, drives TC3
xplace121 net39 VSS VSS VDD VDD TC3 sky130_fd_sc_hd__buf_4
* place122: buf_6, drives TC4
xplace122 net40 VSS VSS VDD VDD TC4 sky130_fd_sc_hd__buf_6
* place123: buf_8, drives TC5
xplace123 net41 VSS VSS VDD VDD TC5 sky130_fd_sc_hd__buf_8
* place124: buf_8, drives EN_B
xplace124 net9 VSS VSS VDD VDD EN_B sky130_fd_sc_hd__buf_8
* place125: buf_8, drives EN_C
xplace125 net129 VSS VSS VDD VDD EN_C sky130_fd_sc_hd__buf_8
* place127: buf_4, drives TA1
xplace127 net4 VSS VSS VDD VDD TA1 sky130_fd_sc_hd__buf_4
* place128: buf_4, drives TA2
xplace128 net5 VSS VSS VDD VDD TA2 sky130_fd_sc_hd__buf_4
* place129: buf_6, drives TA3
xplace129 net6 VSS VSS VDD VDD TA3 sky130_fd_sc_hd__buf_6
* place130: buf_8, drives TA4
xplace130 net7 VSS VSS VDD VDD TA4 sky130_fd_sc_hd__buf_8
* place131: buf_8, drives TA5
xplace131 net8 VSS VSS VDD VDD TA5 sky130_fd_sc_hd__buf_8
* place135: buf_4, drives TA0
xplace135 net3 VSS VSS VDD VDD TA0 sky130_fd_sc_hd__buf_4
* place136: buf_4, drives net129
xplace136 net2 VSS VSS VDD VDD net129 sky130_fd_sc_hd__buf_4
* place137: buf_1, drives net130
xplace137 net1 VSS VSS VDD VDD net130 sky130_fd_sc_hd__buf_1
* place92: buf_2, drives EN_BB
xplace92 net10 VSS VSS VDD VDD EN_BB sky130_fd_sc_hd__buf_2
* place93: buf_2, drives EN_CB
xplace93 net11 VSS VSS VDD VDD EN_CB sky130_fd_sc_hd__buf_2
* place94: buf_2, drives TAB0
xplace94 net12 VSS VSS VDD VDD TAB0 sky130_fd_sc_hd__buf_2
* place95: buf_2, drives TAB1
xplace95 net13 VSS VSS VDD VDD TAB1 sky130_fd_sc_hd__buf_2
* place96: buf_2, drives TAB2
xplace96 net14 VSS VSS VDD VDD TAB2 sky130_fd_sc_hd__buf_2
* place97: buf_2, drives TAB3
xplace97 net15 VSS VSS VDD VDD TAB3 sky130_fd_sc_hd__buf_2
* place98: buf_2, drives TAB4
xplace98 net16 VSS VSS VDD VDD TAB4 sky130_fd_sc_hd__buf_2
* place99: buf_2, drives TAB5
xplace99 net17 VSS VSS VDD VDD TAB5 sky130_fd_sc_hd__buf_2
.ends forcel_ctrl
