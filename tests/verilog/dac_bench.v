// Testbench of the DAC's behavioural model
// VNEG, the magnitude given to the model, comes from the test.
`timescale 1ns / 1ps

module dac_bench;
  reg [4:0] code;
  reg supply;
  wire vdd = supply;
  wire out;
  wire vss = 1'b0;
  wire vneg = 1'b0;
  integer step;

  dac_5b #(.VNEG_VOLTS(`VNEG)) dut (code[0], code[1], code[2], code[3], code[4], out, vdd, vss, vneg);

  // Step every code, then an unknown bit and a low supply
  initial begin
    supply = 1;
    for (step = 0; step < 32; step = step + 1) begin
      code = step;
      #1 $display("dac %0d %0d %0d %b", step, dut.known, dut.out_nanovolts, out);
    end
    code = 5'b0x101;
    #1 $display("unknown bit %0d", dut.known);
    code = 5'b00101;
    supply = 0;
    #1 $display("supply low %0d", dut.known);
    $finish;
  end
endmodule
