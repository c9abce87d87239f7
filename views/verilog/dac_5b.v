// dac_5b, written by eisberg.views.verilog from the placement model
`timescale 1ns / 1ps

module dac_5b (B0, B1, B2, B3, B4, OUT, VDD, VSS, VNEG);
  input B0, B1, B2, B3, B4;
  // OUT is the analog p-well bias, which this model does not drive
  output OUT;
  inout VDD, VSS, VNEG;

  parameter real VNEG_VOLTS = -0.6;
  localparam STEPS = 31;

  localparam signed [63:0] MAGNITUDE_NANOVOLTS = (VNEG_VOLTS < 0.0 ? -VNEG_VOLTS : VNEG_VOLTS) * 1.0e9;

  // The selected code, and the ideal output in nV where known is 1
  wire [4:0] code = {B4, B3, B2, B1, B0};
  reg known;
  reg signed [63:0] out_nanovolts;

  always @(code or VDD) begin
    known = VDD === 1'b1 && ^code !== 1'bx;
    out_nanovolts = known ? -($signed({1'b0, code}) * MAGNITUDE_NANOVOLTS) / STEPS : 0;
  end

endmodule
