* forcel_ctrl: Forcel's mode decode, the gate netlist of its OpenROAD flow as SPICE of kit cells.
* GENERATED FILE, do not edit: written by flow/netlist_to_spice.py (make ctrl, or
* flow/run_flow.sh --write) from the flow's 6_final.v, that is from the stock
* OpenROAD-flow-scripts flow on sky130hd run by flow/run_flow.sh on these sources:
*   rtl/forcel_ctrl.sv  sha256 b32fcf2b24e5ff15
*   flow/config.mk  sha256 24f9d760103db117
*   flow/constraint.sdc  sha256 d99e3122cc91e3f5
*   flow/corner_slack.tcl  sha256 d0558b0aa3330f0d
* tools: Yosys 0.69+post; OpenROAD 26Q2; OpenROAD-flow-scripts ($FLOW_HOME)
* Decode (rtl/forcel_ctrl.sv): EN_B = S1 | S2, EN_BB = !EN_B, EN_C = S2, EN_CB = !EN_C;
* the unspecified code 01 maps to mode 1. The drivers were sized by the flow's
* resizer for the loads in flow/constraint.sdc (0.8 pF on EN_B and EN_C, 30 fF
* on EN_BB and EN_CB: the banks' switch gates).
* logic cells: 10 (4 buf_1, 2 buf_16, 1 buf_4, 1 inv_1, 1 nor2_1, 1 or2_4).
* Physical-only cells (tap, fill, decap) are left out: the flow writes 6_final.v
* without them, and any found there are dropped (found: none); the flow's fill
* list holds no decap, so none is placed. Supplies as the flow's grid ties them:
* VGND, VNB -> VSS; VPWR, VPB -> VDD. Pin order: the kit's SPICE subcircuits.

.subckt forcel_ctrl S1 S2 EN_B EN_BB EN_C EN_CB VDD VSS
* _0_: inv_1, drives net5
x_0_ net10 VSS VSS VDD VDD net5 sky130_fd_sc_hd__inv_1
* _1_: or2_4, drives net3
x_1_ net2 net1 VSS VSS VDD VDD net3 sky130_fd_sc_hd__or2_4
* _2_: nor2_1, drives net4
x_2_ net10 net1 VSS VSS VDD VDD net4 sky130_fd_sc_hd__nor2_1
* input1: buf_1, drives net1
xinput1 S1 VSS VSS VDD VDD net1 sky130_fd_sc_hd__buf_1
* input2: buf_1, drives net2
xinput2 S2 VSS VSS VDD VDD net2 sky130_fd_sc_hd__buf_1
* output4: buf_1, drives EN_BB
xoutput4 net4 VSS VSS VDD VDD EN_BB sky130_fd_sc_hd__buf_1
* output6: buf_1, drives EN_CB
xoutput6 net5 VSS VSS VDD VDD EN_CB sky130_fd_sc_hd__buf_1
* place10: buf_16, drives EN_C
xplace10 net10 VSS VSS VDD VDD EN_C sky130_fd_sc_hd__buf_16
* place11: buf_4, drives net10
xplace11 net2 VSS VSS VDD VDD net10 sky130_fd_sc_hd__buf_4
* place9: buf_16, drives EN_B
xplace9 net3 VSS VSS VDD VDD EN_B sky130_fd_sc_hd__buf_16
.ends forcel_ctrl
