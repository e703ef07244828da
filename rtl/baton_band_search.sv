// -----------------------------------------------------------------------------
// baton_band_search.sv  Binary search of the coarse band
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module baton_band_search #(
  parameter int SETTLE_CYCLES = 4,
  parameter int COUNT_CYCLES  = 128,
  parameter int TOLERANCE     = 3
) (
  input  logic        clk,
  input  logic        rst,
  input  logic        start,
  input  logic        enable,
  input  logic [11:0] edges,
  output logic [8:0]  code,
  output logic        done,
  output logic        failed
);

  // ===========================================================================
  // Constants
  // ===========================================================================

  // The band register and the synchroniser delay the count by three cycles,
  // so the window opens three cycles late to keep SETTLE_CYCLES of settling
  // after each band change.
  localparam int          OPEN   = SETTLE_CYCLES + 3;
  localparam int          CLOSE  = OPEN + COUNT_CYCLES;
  localparam logic [11:0] TARGET = 12'(COUNT_CYCLES);

  logic [7:0]  cycle;
  logic        busy;
  logic [3:0]  bit_index;
  logic        end_step;
  logic [11:0] window_start;
  logic [11:0] count;
  logic        slow;
  logic [8:0]  kept;
  logic        off_target;

  // ===========================================================================
  // Decision
  // ===========================================================================

  assign count      = edges - window_start;
  assign slow       = count < TARGET;
  assign kept       = slow ? code : code & ~(9'd1 << bit_index);
  assign off_target = count > TARGET + 12'(TOLERANCE) || count < TARGET - 12'(TOLERANCE);

  // ===========================================================================
  // Steps
  // ===========================================================================

  // Nine successive-approximation steps from code 256. A search that ends at
  // code 0 counts that code in a tenth step, because no step measured it. Code
  // 511 is always measured by the last step that keeps it.
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      code         <= 9'd256;
      cycle        <= '0;
      bit_index    <= 4'd8;
      end_step     <= 1'b0;
      window_start <= '0;
      busy         <= 1'b0;
      done         <= 1'b0;
      failed       <= 1'b0;
    end else if (!enable) begin
      busy <= 1'b0;
      done <= 1'b0;
    end else if (start) begin
      code      <= 9'd256;
      cycle     <= '0;
      bit_index <= 4'd8;
      end_step  <= 1'b0;
      busy      <= 1'b1;
      done      <= 1'b0;
      failed    <= 1'b0;
    end else if (busy) begin
      cycle <= cycle + 8'd1;

      if (cycle == 8'(OPEN)) begin
        window_start <= edges;
      end

      if (cycle == 8'(CLOSE)) begin
        cycle <= '0;
        if (end_step) begin
          busy   <= 1'b0;
          done   <= 1'b1;
          failed <= off_target;
        end else if (bit_index != 4'd0) begin
          code      <= kept | (9'd1 << (bit_index - 4'd1));
          bit_index <= bit_index - 4'd1;
        end else if (kept == 9'd0) begin
          code     <= 9'd0;
          end_step <= 1'b1;
        end else begin
          code   <= kept;
          busy   <= 1'b0;
          done   <= 1'b1;
          failed <= kept == 9'd511 && off_target;
        end
      end
    end else begin
      done <= 1'b0;
    end
  end

endmodule
