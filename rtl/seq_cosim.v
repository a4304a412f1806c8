`timescale 1ns / 1ps
// seq wrapper for ngspice d_cosim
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
