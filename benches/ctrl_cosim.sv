// ctrl behind one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module ctrl_cosim (
    input  logic [8:0]  stimulus,
    output logic [17:0] drive
);

  // d_cosim hands over each vector most significant bit first
  ctrl dut (
      .en      (stimulus[0]),
      .band    (stimulus[4:1]),
      .amp     (stimulus[7:5]),
      .lo_en   (stimulus[8]),
      .sw      (drive[3:0]),
      .swb     (drive[7:4]),
      .dac_on  (drive[10:8]),
      .dac_onb (drive[13:11]),
      .tail_en (drive[14]),
      .tail_enb(drive[15]),
      .lo_on   (drive[16]),
      .lo_onb  (drive[17])
  );

endmodule
