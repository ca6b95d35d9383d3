* forcel_pole: one complex pole, the layout core
.include forcel_gm.spice
.include forcel_gmx.spice
.include forcel_bank.spice
.subckt forcel_pole AIP AIN AQP AQN OIP OIN OQP OQN VCMFBI VCMFBQ
+ VBN VBC VBP EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD VSS
* integrating transconductors, I and Q apart
XGI AIP AIN OIP OIN VBN VBC VBP VCMFBI VDD VSS forcel_gm
XGQ AQP AQN OQP OQN VBN VBC VBP VCMFBQ VDD VSS forcel_gm
* cross pair: -Gx*VQ into I, +Gx*VI into Q
XXI OQN OQP OIP OIN VBN VBC VBP VCMFBI VDD VSS forcel_gmx
XXQ OIP OIN OQP OQN VBN VBC VBP VCMFBQ VDD VSS forcel_gmx
* grounded banks, top plates on the nodes
XBI OIP OIN EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD VSS forcel_bank
XBQ OQP OQN EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD VSS forcel_bank
.ends forcel_pole
