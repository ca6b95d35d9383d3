* forcel_ctrl: STAND-IN decode by hand until the flow's netlist is written again
.subckt forcel_ctrl S1 S2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD VSS
xob S1 S2 VSS VSS VDD VDD nb sky130_fd_sc_hd__or2_1
xbb nb VSS VSS VDD VDD EN_B sky130_fd_sc_hd__buf_16
xib nb VSS VSS VDD VDD EN_BB sky130_fd_sc_hd__inv_1
xbc S2 VSS VSS VDD VDD EN_C sky130_fd_sc_hd__buf_16
xic S2 VSS VSS VDD VDD EN_CB sky130_fd_sc_hd__inv_1
xa0 TRIM0 VSS VSS VDD VDD TA0 sky130_fd_sc_hd__buf_4
xab0 TRIM0 VSS VSS VDD VDD TAB0 sky130_fd_sc_hd__inv_1
xnb0 TRIM0 nb VSS VSS VDD VDD TBB0 sky130_fd_sc_hd__nand2_1
xb0 TBB0 VSS VSS VDD VDD TB0 sky130_fd_sc_hd__inv_4
xnc0 TRIM0 S2 VSS VSS VDD VDD TCB0 sky130_fd_sc_hd__nand2_1
xc0 TCB0 VSS VSS VDD VDD TC0 sky130_fd_sc_hd__inv_4
xa1 TRIM1 VSS VSS VDD VDD TA1 sky130_fd_sc_hd__buf_4
xab1 TRIM1 VSS VSS VDD VDD TAB1 sky130_fd_sc_hd__inv_1
xnb1 TRIM1 nb VSS VSS VDD VDD TBB1 sky130_fd_sc_hd__nand2_1
xb1 TBB1 VSS VSS VDD VDD TB1 sky130_fd_sc_hd__inv_4
xnc1 TRIM1 S2 VSS VSS VDD VDD TCB1 sky130_fd_sc_hd__nand2_1
xc1 TCB1 VSS VSS VDD VDD TC1 sky130_fd_sc_hd__inv_4
xa2 TRIM2 VSS VSS VDD VDD TA2 sky130_fd_sc_hd__buf_4
xab2 TRIM2 VSS VSS VDD VDD TAB2 sky130_fd_sc_hd__inv_1
xnb2 TRIM2 nb VSS VSS VDD VDD TBB2 sky130_fd_sc_hd__nand2_1
xb2 TBB2 VSS VSS VDD VDD TB2 sky130_fd_sc_hd__inv_4
xnc2 TRIM2 S2 VSS VSS VDD VDD TCB2 sky130_fd_sc_hd__nand2_1
xc2 TCB2 VSS VSS VDD VDD TC2 sky130_fd_sc_hd__inv_4
xa3 TRIM3 VSS VSS VDD VDD TA3 sky130_fd_sc_hd__buf_4
xab3 TRIM3 VSS VSS VDD VDD TAB3 sky130_fd_sc_hd__inv_1
xnb3 TRIM3 nb VSS VSS VDD VDD TBB3 sky130_fd_sc_hd__nand2_1
xb3 TBB3 VSS VSS VDD VDD TB3 sky130_fd_sc_hd__inv_4
xnc3 TRIM3 S2 VSS VSS VDD VDD TCB3 sky130_fd_sc_hd__nand2_1
xc3 TCB3 VSS VSS VDD VDD TC3 sky130_fd_sc_hd__inv_4
xa4 TRIM4 VSS VSS VDD VDD TA4 sky130_fd_sc_hd__buf_4
xab4 TRIM4 VSS VSS VDD VDD TAB4 sky130_fd_sc_hd__inv_1
xnb4 TRIM4 nb VSS VSS VDD VDD TBB4 sky130_fd_sc_hd__nand2_1
xb4 TBB4 VSS VSS VDD VDD TB4 sky130_fd_sc_hd__inv_4
xnc4 TRIM4 S2 VSS VSS VDD VDD TCB4 sky130_fd_sc_hd__nand2_1
xc4 TCB4 VSS VSS VDD VDD TC4 sky130_fd_sc_hd__inv_4
xa5 TRIM5 VSS VSS VDD VDD TA5 sky130_fd_sc_hd__buf_4
xab5 TRIM5 VSS VSS VDD VDD TAB5 sky130_fd_sc_hd__inv_1
xnb5 TRIM5 nb VSS VSS VDD VDD TBB5 sky130_fd_sc_hd__nand2_1
xb5 TBB5 VSS VSS VDD VDD TB5 sky130_fd_sc_hd__inv_4
xnc5 TRIM5 S2 VSS VSS VDD VDD TCB5 sky130_fd_sc_hd__nand2_1
xc5 TCB5 VSS VSS VDD VDD TC5 sky130_fd_sc_hd__inv_4
.ends forcel_ctrl
