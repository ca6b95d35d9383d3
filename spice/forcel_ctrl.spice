* forcel_ctrl: Forcel's mode and trim decode, the gate netlist of its OpenROAD flow
* GENERATED FILE, do not edit: written by flow/netlist_to_spice.py (make ctrl CTRL_WRITE=1)
* from the flow's 6_final.v, on these sources:
*   rtl/forcel_ctrl.sv  sha256 d1f7795686b21da5
*   flow/config.mk  sha256 6f4a66626448bf0d
*   flow/constraint.sdc  sha256 86477e505a345913
*   flow/corner_slack.tcl  sha256 fa71807de594b61f
* logic cells: 94 (6 and2_2, 11 buf_1, 19 buf_12, 5 buf_16, 5 buf_2, 1 buf_4, 13 buf_6, 1 buf_8, 5 clkbuf_16, 1 clkbuf_8, 7 inv_1, 6 nand2_1, 1 nor2_1, 6 o21a_2, 6 o21ai_1, 1 or2_4); physical-only dropped: none

.subckt forcel_ctrl S1 S2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD VSS
* _04_: inv_1, drives net16
x_04_ net7 VSS VSS VDD VDD net16 sky130_fd_sc_hd__inv_1
* _05_: inv_1, drives net15
x_05_ net134 VSS VSS VDD VDD net15 sky130_fd_sc_hd__inv_1
* _06_: inv_1, drives net14
x_06_ net5 VSS VSS VDD VDD net14 sky130_fd_sc_hd__inv_1
* _07_: inv_1, drives net13
x_07_ net4 VSS VSS VDD VDD net13 sky130_fd_sc_hd__inv_1
* _08_: inv_1, drives net12
x_08_ net3 VSS VSS VDD VDD net12 sky130_fd_sc_hd__inv_1
* _09_: inv_1, drives net17
x_09_ net133 VSS VSS VDD VDD net17 sky130_fd_sc_hd__inv_1
* _11_: or2_4, drives net9
x_11_ net141 net1 VSS VSS VDD VDD net9 sky130_fd_sc_hd__or2_4
* _14_: nor2_1, drives net10
x_14_ net135 net138 VSS VSS VDD VDD net10 sky130_fd_sc_hd__nor2_1
* _16_: o21a_2, drives net28
x_16_ net139 net137 net7 VSS VSS VDD VDD net28 sky130_fd_sc_hd__o21a_2
* _17_: o21ai_1, drives net22
x_17_ net139 net137 net7 VSS VSS VDD VDD net22 sky130_fd_sc_hd__o21ai_1
* _18_: o21a_2, drives net27
x_18_ net135 net138 net6 VSS VSS VDD VDD net27 sky130_fd_sc_hd__o21a_2
* _19_: o21ai_1, drives net21
x_19_ net135 net138 net6 VSS VSS VDD VDD net21 sky130_fd_sc_hd__o21ai_1
* _20_: o21a_2, drives net26
x_20_ net135 net138 net5 VSS VSS VDD VDD net26 sky130_fd_sc_hd__o21a_2
* _21_: o21ai_1, drives net20
x_21_ net135 net138 net5 VSS VSS VDD VDD net20 sky130_fd_sc_hd__o21ai_1
* _22_: o21a_2, drives net25
x_22_ net136 net140 net4 VSS VSS VDD VDD net25 sky130_fd_sc_hd__o21a_2
* _23_: o21ai_1, drives net19
x_23_ net136 net140 net4 VSS VSS VDD VDD net19 sky130_fd_sc_hd__o21ai_1
* _24_: o21a_2, drives net24
x_24_ net136 net140 net3 VSS VSS VDD VDD net24 sky130_fd_sc_hd__o21a_2
* _25_: o21ai_1, drives net18
x_25_ net136 net140 net3 VSS VSS VDD VDD net18 sky130_fd_sc_hd__o21ai_1
* _26_: nand2_1, drives net34
x_26_ net7 net137 VSS VSS VDD VDD net34 sky130_fd_sc_hd__nand2_1
* _27_: and2_2, drives net40
x_27_ net7 net137 VSS VSS VDD VDD net40 sky130_fd_sc_hd__and2_2
* _28_: nand2_1, drives net33
x_28_ net134 net135 VSS VSS VDD VDD net33 sky130_fd_sc_hd__nand2_1
* _29_: and2_2, drives net39
x_29_ net6 net137 VSS VSS VDD VDD net39 sky130_fd_sc_hd__and2_2
* _30_: nand2_1, drives net32
x_30_ net5 net135 VSS VSS VDD VDD net32 sky130_fd_sc_hd__nand2_1
* _31_: and2_2, drives net38
x_31_ net5 net136 VSS VSS VDD VDD net38 sky130_fd_sc_hd__and2_2
* _32_: nand2_1, drives net31
x_32_ net4 net136 VSS VSS VDD VDD net31 sky130_fd_sc_hd__nand2_1
* _33_: and2_2, drives net37
x_33_ net4 net136 VSS VSS VDD VDD net37 sky130_fd_sc_hd__and2_2
* _34_: nand2_1, drives net30
x_34_ net3 net136 VSS VSS VDD VDD net30 sky130_fd_sc_hd__nand2_1
* _35_: and2_2, drives net36
x_35_ net3 net136 VSS VSS VDD VDD net36 sky130_fd_sc_hd__and2_2
* _36_: o21a_2, drives net29
x_36_ net141 net1 net144 VSS VSS VDD VDD net29 sky130_fd_sc_hd__o21a_2
* _37_: o21ai_1, drives net23
x_37_ net135 net143 net133 VSS VSS VDD VDD net23 sky130_fd_sc_hd__o21ai_1
* _38_: nand2_1, drives net35
x_38_ net133 net141 VSS VSS VDD VDD net35 sky130_fd_sc_hd__nand2_1
* _39_: and2_2, drives net41
x_39_ net144 net141 VSS VSS VDD VDD net41 sky130_fd_sc_hd__and2_2
* _40_: inv_1, drives net11
x_40_ net135 VSS VSS VDD VDD net11 sky130_fd_sc_hd__inv_1
* input1: buf_1, drives net1
xinput1 S1 VSS VSS VDD VDD net1 sky130_fd_sc_hd__buf_1
* input2: buf_1, drives net2
xinput2 S2 VSS VSS VDD VDD net2 sky130_fd_sc_hd__buf_1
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
* place100: buf_6, drives TAB5
xplace100 net17 VSS VSS VDD VDD TAB5 sky130_fd_sc_hd__buf_6
* place101: clkbuf_16, drives TBB0
xplace101 net18 VSS VSS VDD VDD TBB0 sky130_fd_sc_hd__clkbuf_16
* place102: clkbuf_16, drives TBB1
xplace102 net19 VSS VSS VDD VDD TBB1 sky130_fd_sc_hd__clkbuf_16
* place103: clkbuf_16, drives TBB2
xplace103 net20 VSS VSS VDD VDD TBB2 sky130_fd_sc_hd__clkbuf_16
* place104: clkbuf_16, drives TBB3
xplace104 net21 VSS VSS VDD VDD TBB3 sky130_fd_sc_hd__clkbuf_16
* place105: buf_12, drives TBB4
xplace105 net22 VSS VSS VDD VDD TBB4 sky130_fd_sc_hd__buf_12
* place106: clkbuf_8, drives TBB5
xplace106 net23 VSS VSS VDD VDD TBB5 sky130_fd_sc_hd__clkbuf_8
* place107: buf_12, drives TB0
xplace107 net24 VSS VSS VDD VDD TB0 sky130_fd_sc_hd__buf_12
* place108: buf_12, drives TB1
xplace108 net25 VSS VSS VDD VDD TB1 sky130_fd_sc_hd__buf_12
* place109: buf_12, drives TB2
xplace109 net26 VSS VSS VDD VDD TB2 sky130_fd_sc_hd__buf_12
* place110: buf_12, drives TB3
xplace110 net27 VSS VSS VDD VDD TB3 sky130_fd_sc_hd__buf_12
* place111: clkbuf_16, drives TB4
xplace111 net28 VSS VSS VDD VDD TB4 sky130_fd_sc_hd__clkbuf_16
* place112: buf_16, drives TB5
xplace112 net29 VSS VSS VDD VDD TB5 sky130_fd_sc_hd__buf_16
* place113: buf_12, drives TCB0
xplace113 net30 VSS VSS VDD VDD TCB0 sky130_fd_sc_hd__buf_12
* place114: buf_12, drives TCB1
xplace114 net31 VSS VSS VDD VDD TCB1 sky130_fd_sc_hd__buf_12
* place115: buf_12, drives TCB2
xplace115 net32 VSS VSS VDD VDD TCB2 sky130_fd_sc_hd__buf_12
* place116: buf_12, drives TCB3
xplace116 net33 VSS VSS VDD VDD TCB3 sky130_fd_sc_hd__buf_12
* place117: buf_12, drives TCB4
xplace117 net34 VSS VSS VDD VDD TCB4 sky130_fd_sc_hd__buf_12
* place118: buf_6, drives TCB5
xplace118 net35 VSS VSS VDD VDD TCB5 sky130_fd_sc_hd__buf_6
* place119: buf_12, drives TC0
xplace119 net36 VSS VSS VDD VDD TC0 sky130_fd_sc_hd__buf_12
* place120: buf_12, drives TC1
xplace120 net37 VSS VSS VDD VDD TC1 sky130_fd_sc_hd__buf_12
* place121: buf_12, drives TC2
xplace121 net38 VSS VSS VDD VDD TC2 sky130_fd_sc_hd__buf_12
* place122: buf_12, drives TC3
xplace122 net39 VSS VSS VDD VDD TC3 sky130_fd_sc_hd__buf_12
* place123: buf_12, drives TC4
xplace123 net40 VSS VSS VDD VDD TC4 sky130_fd_sc_hd__buf_12
* place124: buf_16, drives TC5
xplace124 net41 VSS VSS VDD VDD TC5 sky130_fd_sc_hd__buf_16
* place125: buf_16, drives EN_B
xplace125 net9 VSS VSS VDD VDD EN_B sky130_fd_sc_hd__buf_16
* place126: buf_16, drives EN_C
xplace126 net137 VSS VSS VDD VDD EN_C sky130_fd_sc_hd__buf_16
* place127: buf_6, drives TA0
xplace127 net3 VSS VSS VDD VDD TA0 sky130_fd_sc_hd__buf_6
* place128: buf_6, drives TA1
xplace128 net4 VSS VSS VDD VDD TA1 sky130_fd_sc_hd__buf_6
* place129: buf_8, drives TA2
xplace129 net5 VSS VSS VDD VDD TA2 sky130_fd_sc_hd__buf_8
* place130: buf_12, drives TA3
xplace130 net134 VSS VSS VDD VDD TA3 sky130_fd_sc_hd__buf_12
* place131: buf_12, drives TA4
xplace131 net7 VSS VSS VDD VDD TA4 sky130_fd_sc_hd__buf_12
* place132: buf_16, drives TA5
xplace132 net145 VSS VSS VDD VDD TA5 sky130_fd_sc_hd__buf_16
* place140: buf_1, drives net133
xplace140 net144 VSS VSS VDD VDD net133 sky130_fd_sc_hd__buf_1
* place141: buf_2, drives net134
xplace141 net6 VSS VSS VDD VDD net134 sky130_fd_sc_hd__buf_2
* place142: buf_6, drives net135
xplace142 net141 VSS VSS VDD VDD net135 sky130_fd_sc_hd__buf_6
* place143: buf_2, drives net136
xplace143 net141 VSS VSS VDD VDD net136 sky130_fd_sc_hd__buf_2
* place144: buf_2, drives net137
xplace144 net2 VSS VSS VDD VDD net137 sky130_fd_sc_hd__buf_2
* place145: buf_6, drives net138
xplace145 net142 VSS VSS VDD VDD net138 sky130_fd_sc_hd__buf_6
* place146: buf_1, drives net139
xplace146 net1 VSS VSS VDD VDD net139 sky130_fd_sc_hd__buf_1
* place147: buf_2, drives net140
xplace147 net142 VSS VSS VDD VDD net140 sky130_fd_sc_hd__buf_2
* place93: buf_12, drives EN_BB
xplace93 net10 VSS VSS VDD VDD EN_BB sky130_fd_sc_hd__buf_12
* place94: buf_12, drives EN_CB
xplace94 net11 VSS VSS VDD VDD EN_CB sky130_fd_sc_hd__buf_12
* place95: buf_6, drives TAB0
xplace95 net12 VSS VSS VDD VDD TAB0 sky130_fd_sc_hd__buf_6
* place96: buf_6, drives TAB1
xplace96 net13 VSS VSS VDD VDD TAB1 sky130_fd_sc_hd__buf_6
* place97: buf_6, drives TAB2
xplace97 net14 VSS VSS VDD VDD TAB2 sky130_fd_sc_hd__buf_6
* place98: buf_6, drives TAB3
xplace98 net15 VSS VSS VDD VDD TAB3 sky130_fd_sc_hd__buf_6
* place99: buf_6, drives TAB4
xplace99 net16 VSS VSS VDD VDD TAB4 sky130_fd_sc_hd__buf_6
* rebuffer148: buf_6, drives net141
xrebuffer148 net2 VSS VSS VDD VDD net141 sky130_fd_sc_hd__buf_6
* rebuffer149: buf_6, drives net142
xrebuffer149 net1 VSS VSS VDD VDD net142 sky130_fd_sc_hd__buf_6
* rebuffer150: buf_1, drives net143
xrebuffer150 net139 VSS VSS VDD VDD net143 sky130_fd_sc_hd__buf_1
* rebuffer151: buf_4, drives net144
xrebuffer151 net8 VSS VSS VDD VDD net144 sky130_fd_sc_hd__buf_4
* rebuffer152: buf_2, drives net145
xrebuffer152 net8 VSS VSS VDD VDD net145 sky130_fd_sc_hd__buf_2
.ends forcel_ctrl
