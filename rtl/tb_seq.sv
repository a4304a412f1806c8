// Wake-up sequencer testbench
`timescale 1ns / 1ps
module tb_seq;
  localparam int SETTLE = 10;
  localparam int QUAL = 3;
  logic clk = 1'b0, en = 1'b0, bias_ok = 1'b0, cm_ok = 1'b0, lo_ok = 1'b1;
  logic bias_en, lo_en, pre, dac_en, ready;
  int passed = 0, failed = 0;

  // The macro's clock gate stops CLK40 while en is low; model it the same way here.
  logic clk40;
  initial begin
    clk40 = 1'b0;
    forever #12.5 clk40 = ~clk40;
  end
  assign clk = clk40 & en;

  seq #(.SETTLE_CYCLES(SETTLE), .CM_QUAL_CYCLES(QUAL)) dut (.*);

  task automatic check(input string what, input logic cond);
    if (cond) begin
      passed++;
      $display("PASS %s", what);
    end else begin
      failed++;
      $display("FAIL %s (t=%0t bias_en=%b lo_en=%b pre=%b dac_en=%b ready=%b)", what, $time,
               bias_en, lo_en, pre, dac_en, ready);
    end
  endtask

  task automatic all_low(input string what);
    check({what, ": all outputs low"}, {bias_en, lo_en, pre, dac_en, ready} == 5'b0);
  endtask

  // Stimulus edges stay off the clock edges (multiples of 12.5 ns): offsets of 3 ns.
  task automatic wait_ns(input real t);
    #(t);
  endtask

  // k rising clock edges, then 3 ns (stimulus just after an edge).
  task automatic edges(input int k);
    repeat (k) @(posedge clk);
    #3;
  endtask

  // Off, flags low, clock stopped.
  task automatic power_down;
    en = 1'b0;
    bias_ok = 1'b0;
    cm_ok = 1'b0;
    lo_ok = 1'b1;
    #100;
  endtask

  // Watchdog: ready may only be high while the analog flags have been high long enough.
  int ready_rises;
  initial ready_rises = 0;
  always @(posedge ready) ready_rises <= ready_rises + 1;

  initial begin
    // ---- power-down, clock stopped
    #103;
    all_low("power-down");

    // ---- case 1: normal wake
    en = 1'b1;
    #3;
    check("en rise: not at once (synchronised)", bias_en == 1'b0);
    #100;
    check("bias_en after synchroniser", bias_en == 1'b1 && lo_en == 1'b0);
    bias_ok = 1'b1;
    #100;
    check("lo_en and pre after bias_ok", lo_en && pre && !dac_en && !ready);
    #200;
    check("pre holds while cm_ok low", pre && !dac_en);
    cm_ok = 1'b1;
    #75;
    check("pre holds until cm_ok is qualified", pre && !dac_en);
    #50;
    check("pre released, dac_en after cm_ok", !pre && dac_en && lo_en && !ready);
    #(25.0 * (SETTLE - 6));
    check("ready not before the count", !ready);
    #(25.0 * 6 + 25);
    check("ready after the count", ready && dac_en && lo_en && bias_en && !pre);

    // ---- case 2: en drops while ready -> clear at once (no clock needed)
    en = 1'b0;
    #0.5;
    all_low("en low from ready, at once");
    bias_ok = 1'b0;
    cm_ok = 1'b0;
    #200;
    all_low("stays off with clock stopped");

    // ---- case 3: en toggling faster than the synchroniser
    repeat (5) begin
      en = 1'b1;
      #(17);
      en = 1'b0;
      #(0.5);
      check("en toggle: cleared at once", {bias_en, lo_en, pre, dac_en, ready} == 5'b0);
      #(20);
    end

    // ---- case 4: en drops mid-sequence (during pre), then a clean wake
    en = 1'b1;
    bias_ok = 1'b1;
    #203;
    check("mid-sequence: in pre", pre && lo_en);
    en = 1'b0;
    #0.5;
    all_low("en low during pre, at once");
    #100;
    en = 1'b1;
    #203;
    check("rewake: in pre again", pre && !dac_en);
    cm_ok = 1'b1;
    #(25.0 * (SETTLE + 8));
    check("rewake: ready", ready);
    en = 1'b0;
    bias_ok = 1'b0;
    cm_ok = 1'b0;
    #100;

    // ---- case 5: bias_ok never rises -> ready never rises
    ready_rises = 0;
    en = 1'b1;
    cm_ok = 1'b1;  // even with cm_ok high
    #5003;
    check("bias_ok never rises: bias_en on", bias_en);
    check("bias_ok never rises: no lo_en/pre/dac_en", !lo_en && !pre && !dac_en);
    check("bias_ok never rises: ready stays low", !ready && ready_rises == 0);

    // ---- case 6: bias_ok lost while ready -> ready falls, back to BIAS
    bias_ok = 1'b1;
    #(25.0 * (SETTLE + 12));
    check("recovery: ready once bias_ok rises", ready);
    bias_ok = 1'b0;
    #103;
    check("bias_ok lost: ready falls, dac off", !ready && !dac_en && bias_en);
    en = 1'b0;
    bias_ok = 1'b0;
    cm_ok = 1'b0;
    #100;

    // ---- case 7: the LO starts 2 us after en -> ready waits for the LO and a whole count
    lo_ok = 1'b0;
    en = 1'b1;
    bias_ok = 1'b1;
    cm_ok = 1'b1;
    #2003;
    check("LO late: loop released (dac_en), ready low", dac_en && !ready);
    lo_ok = 1'b1;
    #(25.0 * (SETTLE - 4));
    check("LO late: ready not before a whole count after lo_ok", !ready);
    #(25.0 * 8);
    check("LO late: ready after lo_ok and the count", ready);

    // ---- case 8: the LO stops while ready -> ready falls; it returns only after a new count
    lo_ok = 1'b0;
    #103;
    check("LO stopped: ready falls", !ready && dac_en);
    lo_ok = 1'b1;
    #(25.0 * (SETTLE - 4));
    check("LO restarted: ready waits for the count", !ready);
    #(25.0 * 8);
    check("LO restarted: ready again", ready);

    // ---- case 9: cm_ok glitch (43 ns) before precharge, its samples still in the synchroniser as
    // the sequence enters PRE (RV5: the glitch ends 4 ns before that edge); pre must not end
    power_down;
    en = 1'b1;
    #103;
    check("glitch before pre: in BIAS", bias_en && !lo_en);
    edges(1);
    bias_ok = 1'b1;
    edges(1);
    cm_ok = 1'b1;
    #43;
    cm_ok = 1'b0;
    edges(2);
    check("glitch before pre: now in PRE", pre);
    #300;
    check("glitch before pre: pre holds, no dac_en", pre && !dac_en && !ready);
    cm_ok = 1'b1;
    #(25.0 * (QUAL + 2));
    check("glitch before pre: released on a steady cm_ok", !pre && dac_en);

    // ---- case 10: glitches during PRE: one clock sample (25 ns), then two samples (43 ns)
    power_down;
    en = 1'b1;
    bias_ok = 1'b1;
    #203;
    check("glitch in pre: in PRE", pre);
    edges(1);
    cm_ok = 1'b1;
    #25;
    cm_ok = 1'b0;
    #200;
    check("glitch in pre: one sample, pre holds", pre && !dac_en);
    edges(1);
    #19;  // 22 ns after an edge: the 43 ns pulse meets the next two edges
    cm_ok = 1'b1;
    #43;
    cm_ok = 1'b0;
    #200;
    check("glitch in pre: two samples, pre holds", pre && !dac_en);
    cm_ok = 1'b1;
    #(25.0 * (QUAL + 2));
    check("glitch in pre: released on a steady cm_ok", !pre && dac_en);

    // ---- case 11: cm_ok drops for one sample while counting -> the count restarts
    edges(SETTLE - 5);
    check("cm_ok drop: counting, not ready", dac_en && !ready);
    cm_ok = 1'b0;
    #25;  // low across exactly one clock edge
    cm_ok = 1'b1;
    #(25.0 * 6);
    check("cm_ok drop: ready not at the first count's end", !ready && dac_en && !pre);
    #(25.0 * (SETTLE - 6 - 1));
    check("cm_ok drop: ready still waits for a whole count", !ready);
    #(25.0 * 5);
    check("cm_ok drop: ready after a whole new count", ready);

    // ---- case 12: cm_ok drops while ready -> ready falls, returns after a whole count
    cm_ok = 1'b0;
    #103;
    check("cm_ok lost while ready: ready falls, loop kept", !ready && dac_en && !pre);
    cm_ok = 1'b1;
    #(25.0 * (SETTLE - 4));
    check("cm_ok back: ready waits for the count", !ready);
    #(25.0 * 8);
    check("cm_ok back: ready again", ready);
    power_down;

    $display("seq: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "sequencer testbench failed");
    $finish;
  end
endmodule
