`timescale 1ns / 1ps
// Vector wrapper of seq for ngspice d_cosim through Verilator: one input vector and one output
// vector (vlnggen reorders scalar ports). Bit order: the first node of a bracket in the deck is
// the highest bit.
//   in  = {clk, en, bias_ok, cm_ok, lo_ok}
//   out = {bias_en, lo_en, pre, dac_en, ready}
module seq_cosim (
    input  wire [4:0] in,
    output wire [4:0] out
);
  seq u_seq (
      .clk(in[4]),
      .en(in[3]),
      .bias_ok(in[2]),
      .cm_ok(in[1]),
      .lo_ok(in[0]),
      .bias_en(out[4]),
      .lo_en(out[3]),
      .pre(out[2]),
      .dac_en(out[1]),
      .ready(out[0])
  );
endmodule
