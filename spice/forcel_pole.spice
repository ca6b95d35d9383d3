* forcel_pole: one complex pole, the layout core of Forcel (architecture section 2).
* The I and Q integrating transconductors (forcel_gm), their cross-coupling pair
* (forcel_gmx) and the I and Q capacitor banks (forcel_bank). With C the bank's
* differential capacitance:
*   C dVI/dt = G*(AIP-AIN) - Gx*VQ        C dVQ/dt = G*(AQP-AQN) + Gx*VI
* so the pole sits at +j*Gx/C: a positive-sequence signal (Q lagging I) lands at +fo.
* I and Q are separate instances, so they mismatch independently.
.include forcel_gm.spice
.include forcel_gmx.spice
.include forcel_bank.spice
.subckt forcel_pole AIP AIN AQP AQN OIP OIN OQP OQN VCMFBI VCMFBQ
+ VBN VBC VBP EN_B EN_BB EN_C EN_CB VDD VSS
* integrating transconductors
XGI AIP AIN OIP OIN VBN VBC VBP VCMFBI VDD VSS forcel_gm
XGQ AQP AQN OQP OQN VBN VBC VBP VCMFBQ VDD VSS forcel_gm
* cross-coupling pair: -Gx*VQ into the I node (inputs crossed), +Gx*VI into the Q node
XXI OQN OQP OIP OIN VBN VBC VBP VCMFBI VDD VSS forcel_gmx
XXQ OIP OIN OQP OQN VBN VBC VBP VCMFBQ VDD VSS forcel_gmx
* grounded banks, top plates on the nodes (DR1)
XBI OIP OIN EN_B EN_BB EN_C EN_CB VDD VSS forcel_bank
XBQ OQP OQN EN_B EN_BB EN_C EN_CB VDD VSS forcel_bank
.ends forcel_pole
