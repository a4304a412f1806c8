`timescale 1ns / 1ps
// Hinrex wake-up sequencer
module seq #(
    parameter int SETTLE_CYCLES = 10,  // 10 x 25 ns = 250 ns after the loop closes (doc/design.md, section 9)
    parameter int CM_QUAL_CYCLES = 3   // a 43 ns cm_ok glitch (RV5) meets at most 2 edges of 25 ns
) (
    input  logic clk,      // gated CLK40
    input  logic en,       // the macro's EN qualified by its power-on clear (por_n), asynchronous
    input  logic bias_ok,  // bias core started (asynchronous)
    input  logic cm_ok,    // node M common mode within its window (asynchronous)
    input  logic lo_ok,    // the LO gating pulses are running (asynchronous)
    output logic bias_en,
    output logic lo_en,
    output logic pre,
    output logic dac_en,
    output logic ready
);
  typedef enum logic [2:0] {
    S_OFF    = 3'd0,
    S_BIAS   = 3'd1,
    S_PRE    = 3'd2,
    S_SETTLE = 3'd3,
    S_READY  = 3'd4
  } state_t;

  localparam int CW = $clog2(SETTLE_CYCLES + 1);
  localparam int QW = $clog2(CM_QUAL_CYCLES + 1);

  logic [1:0] en_sync, bok_sync, cok_sync, lok_sync;
  state_t state;
  logic [CW-1:0] count;
  logic [QW-1:0] cm_run;  // consecutive high cm_ok samples taken in PRE

  // Two-flop synchronisers, all cleared while en is low.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_sync  <= 2'b00;
      bok_sync <= 2'b00;
      cok_sync <= 2'b00;
      lok_sync <= 2'b00;
    end else begin
      en_sync  <= {en_sync[0], 1'b1};
      bok_sync <= {bok_sync[0], bias_ok};
      cok_sync <= {cok_sync[0], cm_ok};
      lok_sync <= {lok_sync[0], lo_ok};
    end
  end

  wire en_s = en_sync[1];
  wire bok_s = bok_sync[1];
  wire cok_s = cok_sync[1];
  wire lok_s = lok_sync[1];

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      state  <= S_OFF;
      count  <= '0;
      cm_run <= '0;
    end else begin
      cm_run <= '0;  // cleared outside PRE and on any low sample in PRE
      case (state)
        S_OFF: if (en_s) state <= S_BIAS;
        S_BIAS: if (bok_s) state <= S_PRE;
        S_PRE:
        if (!bok_s) state <= S_BIAS;
        else if (cok_s) begin
          if (cm_run == QW'(CM_QUAL_CYCLES - 1)) begin
            state <= S_SETTLE;
            count <= '0;
          end else cm_run <= cm_run + 1'b1;
        end
        S_SETTLE:
        if (!bok_s) state <= S_BIAS;
        else if (!lok_s || !cok_s) count <= '0;
        else if (count == CW'(SETTLE_CYCLES - 1)) state <= S_READY;
        else count <= count + 1'b1;
        S_READY:
        if (!bok_s) state <= S_BIAS;
        else if (!lok_s || !cok_s) begin
          state <= S_SETTLE;
          count <= '0;
        end
        default: state <= S_OFF;
      endcase
    end
  end

  // Outputs decoded from the state (registered state, so glitch-free per clock).
  always_comb begin
    bias_en = (state != S_OFF);
    lo_en   = (state == S_PRE) || (state == S_SETTLE) || (state == S_READY);
    pre     = (state == S_PRE);
    dac_en  = (state == S_SETTLE) || (state == S_READY);
    ready   = (state == S_READY);
  end
endmodule
