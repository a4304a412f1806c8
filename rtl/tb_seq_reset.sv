// Wake-up sequencer reset test
`timescale 1ns / 1ps
module tb_seq_reset;
  // Two copies, every input X at the start: u_stop is reset with its clock stopped (the macro's
  // clock gate closed), u_run with CLK40 running through the reset.
  logic en_s = 1'bx, bok_s = 1'bx, cok_s = 1'bx, lok_s = 1'bx;
  logic en_r = 1'bx, bok_r = 1'bx, cok_r = 1'bx, lok_r = 1'bx;
  wire clk_s, clk_r;
  logic [4:0] out_s, out_r;  // bias_en, lo_en, pre, dac_en, ready
  logic gate_s = 1'b0;       // u_stop's clock gate: CLK40 passes once en has risen
  logic stop_s = 1'b0;       // u_stop's clock held low (X before)
  logic clk40 = 1'bx;

  seq u_stop (
      .clk(clk_s), .en(en_s), .bias_ok(bok_s), .cm_ok(cok_s), .lo_ok(lok_s),
      .bias_en(out_s[4]), .lo_en(out_s[3]), .pre(out_s[2]), .dac_en(out_s[1]), .ready(out_s[0])
  );
  seq u_run (
      .clk(clk_r), .en(en_r), .bias_ok(bok_r), .cm_ok(cok_r), .lo_ok(lok_r),
      .bias_en(out_r[4]), .lo_en(out_r[3]), .pre(out_r[2]), .dac_en(out_r[1]), .ready(out_r[0])
  );

  // CLK40: unknown until 12.5 ns, then 25 ns period (edges on multiples of 12.5 ns).
  initial begin
    #12.5 clk40 = 1'b0;
    forever #12.5 clk40 = ~clk40;
  end
  assign clk_r = clk40;
  assign clk_s = gate_s ? clk40 : (stop_s ? 1'b0 : 1'bx);

  // Checks: every output bit of both copies on a 1 ns grid while armed (0.7 ns off the stimulus).
  bit arm_s = 0, arm_r = 0;
  int checks = 0, unknown = 0;
  task automatic check(string name, logic [4:0] out);
    for (int i = 0; i < 5; i++) begin
      checks++;
      if (out[i] === 1'bx || out[i] === 1'bz) begin
        unknown++;
        if (unknown <= 20) $display("UNKNOWN %s out[%0d]=%b at %0t", name, i, out[i], $time);
      end
    end
  endtask
  initial begin
    #0.7;
    forever begin
      if (arm_s) check("u_stop", out_s);
      if (arm_r) check("u_run", out_r);
      #1;
    end
  end

  // Clock stopped: reset from the unknown state, inputs still X; then flags low and en high
  // (the clock gate opens 10 ns later); then reset again in operation, clock stopped, flags X.
  initial begin
    #3 stop_s = 1'b1;
    en_s = 1'b0;
    arm_s = 1;
    #200 {bok_s, cok_s, lok_s} = 3'b000;
    #50 en_s = 1'b1;
    #10 gate_s = 1'b1;  // the gate opens while CLK40 is low (no edge on en's own edge)
    #990 {bok_s, cok_s, lok_s} = 3'bxxx;
    gate_s = 1'b0;
    en_s = 1'b0;
    #300;
  end

  // Clock running: reset from the unknown state, flags X, CLK40 running through it; then flags
  // low and en high; then reset again in operation with the clock running and flags X.
  initial begin
    #18 en_r = 1'b0;  // before CLK40's first rising edge (25 ns): the state is still X
    arm_r = 1;
    #250 {bok_r, cok_r, lok_r} = 3'b000;
    #25 en_r = 1'b1;
    #1000 {bok_r, cok_r, lok_r} = 3'bxxx;
    en_r = 1'b0;
    #300;
  end

  initial begin
    #1700;
    $display("seq_reset: %0d checks, %0d unknown", checks, unknown);
    $finish;
  end
endmodule
