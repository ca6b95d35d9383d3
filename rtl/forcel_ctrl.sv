// forcel_ctrl: Forcel's mode and trim decode, static levels into the banks.
`timescale 1ns / 1ps
module forcel_ctrl (
    input  logic       S1,
    input  logic       S2,
    input  logic [5:0] TRIM,
    output logic       EN_B,
    output logic       EN_BB,
    output logic       EN_C,
    output logic       EN_CB,
    output logic [5:0] TA,
    output logic [5:0] TAB,
    output logic [5:0] TB,
    output logic [5:0] TBB,
    output logic [5:0] TC,
    output logic [5:0] TCB
);
  // mode: 11 -> 1, 10 -> 2, 00 -> 3, 01 -> 1
  assign EN_B  = S1 | S2;
  assign EN_BB = ~EN_B;
  assign EN_C  = S2;
  assign EN_CB = ~EN_C;

  // trim parts: A always, B with Cb, C with Cc
  assign TA  = TRIM;
  assign TAB = ~TA;
  assign TB  = TRIM & {6{EN_B}};
  assign TBB = ~TB;
  assign TC  = TRIM & {6{EN_C}};
  assign TCB = ~TC;
endmodule
