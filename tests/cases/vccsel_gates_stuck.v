// tatsi_vccsel as a netlist of kit cells with vsel tied to 7 and code to 0: right at reset,
// wrong after the first fall (a test input of the logic bench's netlist mode)
module tatsi_vccsel (clk, rst_n, eop, therm, code, vsel);
  input clk, rst_n, eop;
  input [7:1] therm;
  output [2:0] code, vsel;
  wire hi, lo;
  sky130_fd_sc_hd__conb_1 tie (.HI(hi), .LO(lo));
  assign vsel = {hi, hi, hi};
  assign code = {lo, lo, lo};
endmodule
