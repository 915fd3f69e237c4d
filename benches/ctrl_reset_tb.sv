// Power-up bench for ctrl: every input unknown, then every input code.
`timescale 1ns / 1ps

module ctrl_reset_tb;

  logic       en;
  logic [3:0] band;
  logic [2:0] amp;
  logic       lo_en;
  wire  [3:0] sw, swb;
  wire  [2:0] dac_on, dac_onb;
  wire        tail_en, tail_enb;
  wire        lo_on, lo_onb;

  ctrl dut (.*);

  wire [17:0] outputs = {lo_onb, lo_on, tail_enb, tail_en, dac_onb, dac_on, swb, sw};
  int unknown_outputs = 0;

  initial begin
    {lo_en, amp, band, en} = 9'bx;
    #1;

    // all-zero first, all-one last
    for (int code = 0; code < 512; code++) begin
      {lo_en, amp, band, en} = code[8:0];
      #1;
      foreach (outputs[bit_index])
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown_outputs++;
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
