// the loop bench's container for ngspice's d_cosim (Icarus): one input and one output vector,
// listed in the deck MSB first, around the synthesised tatsi_vccsel (kit cells)
`timescale 1ns/1ps
module loop_vccsel (input [9:0] din, output [5:0] dout);
  wire [2:0] code, vsel;
  tatsi_vccsel u (.clk(din[9]), .rst_n(din[8]), .eop(din[7]), .therm(din[6:0]),
                  .code(code), .vsel(vsel));
  assign dout = {code, vsel};
endmodule
