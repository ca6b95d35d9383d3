* forcel: the complex third-order Butterworth gm-C leapfrog I/Q filter
.subckt forcel INIP ININ INQP INQN OUTIP OUTIN OUTQP OUTQN S1 S2
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VCM VDD VSS
* ---- bias, mode and trim decode
XBIAS VBN VBC VBP VCM VDD VSS forcel_bias
XCTRL S1 S2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD VSS forcel_ctrl
* ---- node 1
XP1  INIP ININ INQP INQN I1P I1N Q1P Q1N CFI1 CFQ1 VBN VBC VBP EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD VSS forcel_pole
XG1I INIP ININ I1P I1N VBN VBC VBP CFI1 VDD VSS forcel_gm
XG1Q INQP INQN Q1P Q1N VBN VBC VBP CFQ1 VDD VSS forcel_gm
XT1I I1N I1P I1P I1N VBN VBC VBP CFI1 VDD VSS forcel_gm
XT1Q Q1N Q1P Q1P Q1N VBN VBC VBP CFQ1 VDD VSS forcel_gm
XF2I I2N I2P I1P I1N VBN VBC VBP CFI1 VDD VSS forcel_gm
XF2Q Q2N Q2P Q1P Q1N VBN VBC VBP CFQ1 VDD VSS forcel_gm
* ---- node 2
XP2A I1P I1N Q1P Q1N I2P I2N Q2P Q2N CFI2 CFQ2 VBN VBC VBP EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD VSS forcel_pole
XP2B OUTIN OUTIP OUTQN OUTQP I2P I2N Q2P Q2N CFI2 CFQ2 VBN VBC VBP EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD VSS forcel_pole
* ---- node 3 (the output)
XP3  I2P I2N Q2P Q2N OUTIP OUTIN OUTQP OUTQN CFI3 CFQ3 VBN VBC VBP EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD VSS forcel_pole
XT3I OUTIN OUTIP OUTIP OUTIN VBN VBC VBP CFI3 VDD VSS forcel_gm
XT3Q OUTQN OUTQP OUTQP OUTQN VBN VBC VBP CFQ3 VDD VSS forcel_gm
* ---- common-mode feedback, one loop on each node pair
XC1I I1P I1N VCM CFI1 VBN VDD VSS forcel_cmfb
XC1Q Q1P Q1N VCM CFQ1 VBN VDD VSS forcel_cmfb
XC2I I2P I2N VCM CFI2 VBN VDD VSS forcel_cmfb
XC2Q Q2P Q2N VCM CFQ2 VBN VDD VSS forcel_cmfb
XC3I OUTIP OUTIN VCM CFI3 VBN VDD VSS forcel_cmfb
XC3Q OUTQP OUTQN VCM CFQ3 VBN VDD VSS forcel_cmfb
* ---- node-matching capacitors: each node's fixed part, per pole, as node 1's
* node 2: its two poles share four cell inputs and have no further outputs;
* MOS gate capacitance (spice/forcel_eq.spice), about 530 fF a side at tt
XEQ2IP I2P VSS forcel_eq
XEQ2IN I2N VSS forcel_eq
XEQ2QP Q2P VSS forcel_eq
XEQ2QN Q2N VSS forcel_eq
* node 3: the next stage's input nearly matches
XTR3IP OUTIP VSS sky130_fd_pr__cap_mim_m3_1 w=2.63 l=2.63
XTR3IN OUTIN VSS sky130_fd_pr__cap_mim_m3_1 w=2.63 l=2.63
XTR3QP OUTQP VSS sky130_fd_pr__cap_mim_m3_1 w=2.63 l=2.63
XTR3QN OUTQN VSS sky130_fd_pr__cap_mim_m3_1 w=2.63 l=2.63
* ---- wire loads between poles, estimated: about 0.2 fF/um
CW1IP I1P VSS 30f
CW1IN I1N VSS 30f
CW1QP Q1P VSS 30f
CW1QN Q1N VSS 30f
CW2IP I2P VSS 30f
CW2IN I2N VSS 30f
CW2QP Q2P VSS 30f
CW2QN Q2N VSS 30f
CW3IP OUTIP VSS 16f
CW3IN OUTIN VSS 16f
CW3QP OUTQP VSS 16f
CW3QN OUTQN VSS 16f
.ends forcel
