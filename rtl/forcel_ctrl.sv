// forcel_ctrl: Forcel's mode decode. S1 and S2 choose which switched
// capacitors join each node (architecture section 2):
//   mode 1 = S1 S2 = 11: Ca + Cb + Cc   EN_B = 1, EN_C = 1
//   mode 2 = S1 S2 = 10: Ca + Cb        EN_B = 1, EN_C = 0
//   mode 3 = S1 S2 = 00: Ca             EN_B = 0, EN_C = 0
// The code 01 is not a specified mode. It maps to mode 1 (EN_B = S1 | S2,
// EN_C = S2), as the hand-drawn cell of kit gates did (architecture section 2).
// EN_B and EN_C drive the banks' NMOS switch gates (16 each, about 0.8 and
// 0.7 pF), EN_BB and EN_CB their PMOS complements (16 small gates, about
// 15 fF). The levels are static: a mode is set once. Pure combinational
// logic, no clock; the flow's SDC sets the loads that size the drivers.
`timescale 1ns / 1ps
module forcel_ctrl (
    input  logic S1,
    input  logic S2,
    output logic EN_B,
    output logic EN_BB,
    output logic EN_C,
    output logic EN_CB
);
  assign EN_B  = S1 | S2;
  assign EN_BB = ~EN_B;
  assign EN_C  = S2;
  assign EN_CB = ~EN_C;
endmodule
