// Successive-approximation trim of the bias DAC against the isense comparator.
`timescale 1ns / 1ps

module sar_trim #(
  parameter int SETTLE_CYCLES = 4  // clock periods from a code change to the first flop's sample
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       done
);

  localparam int COUNT_WIDTH = $clog2(SETTLE_CYCLES + 2);
  localparam logic [COUNT_WIDTH-1:0] DECIDE_COUNT = COUNT_WIDTH'(SETTLE_CYCLES + 1);
  localparam logic [4:0] MID_CODE = 5'b10000;

  // RESET SYNCHRONISER
  // rst_n clears everything at once and is released two edges after it rises, so the search
  // flops never see its rising edge near a clock edge.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // CMP SYNCHRONISER
  logic cmp_meta;
  logic cmp_sync;
  logic keep;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cmp_meta <= 1'b0;
      cmp_sync <= 1'b0;
    end else begin
      cmp_meta <= cmp;
      cmp_sync <= cmp_meta;
    end

  // An unknown cmp in a cosimulation must drop the bit, never keep it.
  assign keep = (cmp_sync === 1'b1);

  // SEARCH
  logic                   start_seen;  // start at the previous edge
  logic                   start_edge;
  logic                   busy;
  logic [2:0]             bit_index;
  logic [COUNT_WIDTH-1:0] settle_count;

  assign start_edge = start && !start_seen;

  // A rising start while busy restarts the search from mid code.
  // The bit is decided at the edge after settle_count reaches DECIDE_COUNT: cmp_sync then holds the
  // value that cmp_meta sampled SETTLE_CYCLES periods after the code changed.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      start_seen   <= 1'b0;
      busy         <= 1'b0;
      bit_index    <= 3'd4;
      settle_count <= '0;
      code         <= MID_CODE;
      done         <= 1'b0;
    end else begin
      start_seen <= start;

      if (start_edge) begin
        busy         <= 1'b1;
        bit_index    <= 3'd4;
        settle_count <= '0;
        code         <= MID_CODE;
        done         <= 1'b0;
      end else if (busy) begin
        if (settle_count == DECIDE_COUNT) begin
          settle_count    <= '0;
          code[bit_index] <= keep;
          if (bit_index == 3'd0) begin
            busy <= 1'b0;
            done <= 1'b1;
          end else begin
            code[bit_index - 3'd1] <= 1'b1;
            bit_index              <= bit_index - 3'd1;
          end
        end else begin
          settle_count <= settle_count + 1'b1;
        end
      end
    end

  initial begin
    if (SETTLE_CYCLES < 1) $fatal(1, "SETTLE_CYCLES must be at least 1");
  end

endmodule
