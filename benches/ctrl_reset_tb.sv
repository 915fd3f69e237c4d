// Power-up bench for ctrl: every input unknown, then every input code.
`timescale 1ns / 1ps

module ctrl_reset_tb;

  logic       en;
  logic [3:0] band;
  logic [2:0] amp;
  wire  [3:0] sw, swb;
  wire  [2:0] dac_on, dac_onb;
  wire        tail_en, tail_enb;

  ctrl dut (.*);

  wire [15:0] outputs = {tail_enb, tail_en, dac_onb, dac_on, swb, sw};
  int unknown_outputs = 0;

  initial begin
    {amp, band, en} = 8'bx;
    #1;

    // all-zero first, all-one last
    for (int code = 0; code < 256; code++) begin
      {amp, band, en} = code[7:0];
      #1;
      foreach (outputs[bit_index])
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown_outputs++;
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
