// tb_forcel_ctrl: every code of S1 S2 against the mode table, written here
// from the architecture's mode table (section 2), not from the decode's
// equations: mode 1 = 11, mode 2 = 10, mode 3 = 00, and the unspecified
// 01 read as mode 1. Prints each code and its wanted outputs ("want" lines,
// which rtl/gate_check.py applies to the gate netlist), then
// "codes_checked = N" and "failures = N" (an output at X or Z fails).
`timescale 1ns / 1ps
module tb_forcel_ctrl;
  logic S1, S2;
  logic EN_B, EN_BB, EN_C, EN_CB;

  forcel_ctrl dut (.S1, .S2, .EN_B, .EN_BB, .EN_C, .EN_CB);

  // which capacitors each mode switches in: Cb in modes 1 and 2, Cc in mode 1
  function automatic int mode_of(input logic s1, input logic s2);
    case ({s1, s2})
      2'b11:   return 1;
      2'b10:   return 2;
      2'b00:   return 3;
      2'b01:   return 1;  // unspecified code: mode 1
      default: return 0;
    endcase
  endfunction

  int failures = 0;
  int codes_checked = 0;
  logic want_b, want_c;
  int mode;

  initial begin
    for (int code = 0; code < 4; code++) begin
      {S1, S2} = code[1:0];
      #10;
      mode   = mode_of(S1, S2);
      want_b = (mode == 1) || (mode == 2);
      want_c = (mode == 1);
      codes_checked++;
      $display("want S1 S2 = %b%b: EN_B EN_BB EN_C EN_CB = %b%b%b%b",
               S1, S2, want_b, !want_b, want_c, !want_c);
      if (mode == 0 || EN_B !== want_b || EN_BB !== !want_b ||
          EN_C !== want_c || EN_CB !== !want_c) begin
        failures++;
        $display("FAIL S1 S2 = %b%b (mode %0d): EN_B EN_BB EN_C EN_CB = %b%b%b%b, want %b%b%b%b",
                 S1, S2, mode, EN_B, EN_BB, EN_C, EN_CB, want_b, !want_b, want_c, !want_c);
      end else begin
        $display("ok   S1 S2 = %b%b (mode %0d): EN_B EN_BB EN_C EN_CB = %b%b%b%b",
                 S1, S2, mode, EN_B, EN_BB, EN_C, EN_CB);
      end
    end
    $display("codes_checked = %0d", codes_checked);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
