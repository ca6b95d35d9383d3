// tb_forcel_ctrl: every code of S1, S2 and TRIM against the mode and trim tables.
`timescale 1ns / 1ps
module tb_forcel_ctrl;
  logic S1, S2;
  logic [5:0] TRIM;
  logic EN_B, EN_BB, EN_C, EN_CB;
  logic [5:0] TA, TAB, TB, TBB, TC, TCB;

  forcel_ctrl dut (.S1, .S2, .TRIM, .EN_B, .EN_BB, .EN_C, .EN_CB,
                   .TA, .TAB, .TB, .TBB, .TC, .TCB);

  // mode table: 11 -> 1, 10 -> 2, 00 -> 3, unspecified 01 -> 1
  function automatic int mode_of(input logic s1, input logic s2);
    case ({s1, s2})
      2'b11:   return 1;
      2'b10:   return 2;
      2'b00:   return 3;
      2'b01:   return 1;
      default: return 0;
    endcase
  endfunction

  int failures = 0;
  int codes_checked = 0;
  int mode;
  logic want_b, want_c;
  logic [5:0] want_ta, want_tb, want_tc;
  logic [39:0] got, want;

  initial begin
    for (int code = 0; code < 256; code++) begin
      {S1, S2, TRIM} = code[7:0];
      #10;
      mode = mode_of(S1, S2);
      // Cb joins in modes 1 and 2, Cc in mode 1; each part's trim bits with it
      want_b  = (mode == 1) || (mode == 2);
      want_c  = (mode == 1);
      want_ta = TRIM;
      want_tb = want_b ? TRIM : 6'b0;
      want_tc = want_c ? TRIM : 6'b0;
      want = {want_b, !want_b, want_c, !want_c, want_ta, ~want_ta,
              want_tb, ~want_tb, want_tc, ~want_tc};
      got  = {EN_B, EN_BB, EN_C, EN_CB, TA, TAB, TB, TBB, TC, TCB};
      codes_checked++;
      $display("want %b%b %b: %b", S1, S2, TRIM, want);
      // !== fails on X and Z as well
      if (mode == 0 || got !== want) begin
        failures++;
        $display("FAIL %b%b %b (mode %0d): %b, want %b", S1, S2, TRIM, mode, got, want);
      end
    end
    $display("order: S1 S2 TRIM[5:0]: EN_B EN_BB EN_C EN_CB TA TAB TB TBB TC TCB [5:0]");
    $display("codes_checked = %0d", codes_checked);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
