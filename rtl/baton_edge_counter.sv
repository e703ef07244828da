// -----------------------------------------------------------------------------
// baton_edge_counter.sv  Divided-edge counter crossed in Gray code
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module baton_edge_counter (
  input  logic        div_clk,
  input  logic        clk,
  input  logic        rst,
  output logic [11:0] edges
);

  logic [11:0] count;
  logic [11:0] count_next;
  logic [11:0] gray;
  logic [11:0] gray_meta;
  logic [11:0] gray_sync;

  // ===========================================================================
  // Divided-clock domain
  // ===========================================================================

  // The reset is released while the divider is held in restart, so no
  // div_clk edge arrives near its release.
  assign count_next = count + 12'd1;

  always_ff @(posedge div_clk or posedge rst) begin
    if (rst) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end
  end

  // ===========================================================================
  // Reference domain
  // ===========================================================================

  // Two-flop synchroniser
  // Only one bit of the Gray code moves on each div_clk edge, so a sample
  // taken during a change reads either the old or the new count.
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  // Gray to binary
  always_comb begin
    for (int i = 0; i < 12; i++) begin
      edges[i] = ^(gray_sync >> i);
    end
  end

endmodule
