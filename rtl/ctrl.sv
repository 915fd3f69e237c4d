// Nittank control: enable gating and the bank and DAC drives.
// Purely combinational. The bank and DAC drives follow their codes whether or not the
// oscillator is enabled, so enabling it never switches a capacitor on the tank.
// The quadrature divider runs only while both en and lo_en are high.
`timescale 1ns / 1ps

module ctrl (
    input  logic       en,
    input  logic [3:0] band,
    input  logic [2:0] amp,
    input  logic       lo_en,
    output logic [3:0] sw,
    output logic [3:0] swb,
    output logic [2:0] dac_on,
    output logic [2:0] dac_onb,
    output logic       tail_en,
    output logic       tail_enb,
    output logic       lo_on,
    output logic       lo_onb
);

  assign sw       = band;
  assign swb      = ~band;
  assign dac_on   = amp;
  assign dac_onb  = ~amp;
  assign tail_en  = en;
  assign tail_enb = ~en;
  assign lo_on    = en & lo_en;
  assign lo_onb   = ~(en & lo_en);

endmodule
