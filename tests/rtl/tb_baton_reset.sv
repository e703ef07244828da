// -----------------------------------------------------------------------------
// tb_baton_reset.sv  Reset test counting unknown logic outputs
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_baton_reset;

  localparam real PERIOD     = 20.0;
  localparam real DIV_PERIOD = 19.7;

  logic        clk     = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst;
  logic        bb      = 1'b0;
  logic [2:0]  reg_addr  = 3'd0;
  logic [31:0] reg_wdata = '0;
  logic        reg_write = 1'b0;
  logic [31:0] reg_rdata;
  logic        bias_en;
  logic [8:0]  band;
  logic        band_hold;
  logic [30:0] fine_th;
  logic [31:0] fine_next;
  logic [4:0]  fine_lsb;
  logic [4:0]  fine_lsb_n;
  logic [4:0]  pgain;
  logic [3:0]  p;
  logic        s;
  logic        div_rst;
  logic        locked;
  logic        loss_of_lock;
  logic [7:0]  lol_count;
  logic [9:0]  fine_code;

  always #(PERIOD / 2) clk = ~clk;
  always #(DIV_PERIOD / 2) div_clk = ~div_clk;

  baton_ctrl ctrl (.*);

  // ===========================================================================
  // Unknown bits
  // ===========================================================================

  // Every output bit, with reg_rdata read at each of the eight addresses. A
  // bit counts once, however many samples find it unknown.
  localparam int WIDTH = 1 + 9 + 1 + 31 + 32 + 5 + 5 + 5 + 4 + 1 + 1 + 1 + 1 + 8 + 10;

  logic [WIDTH - 1:0] outputs;
  logic [WIDTH - 1:0] unknown_bits = '0;
  logic [31:0]        unknown_read [8];
  int                 unknown;

  assign outputs = {bias_en, band, band_hold, fine_th, fine_next, fine_lsb, fine_lsb_n, pgain, p, s,
                    div_rst, locked, loss_of_lock, lol_count, fine_code};

  initial foreach (unknown_read[i]) unknown_read[i] = '0;

  task automatic sample();
    for (int i = 0; i < WIDTH; i++) begin
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_bits[i] = 1'b1;
    end
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #0.01;
      for (int i = 0; i < 32; i++) begin
        if (reg_rdata[i] === 1'bx || reg_rdata[i] === 1'bz) unknown_read[address][i] = 1'b1;
      end
    end
    reg_addr = 3'd0;
  endtask

  // ===========================================================================
  // Sequence
  // ===========================================================================

  initial begin
    // Reset from power-up, before any clock edge. It rises from unknown after
    // time zero, because a level present at time zero gives no event.
    #0.5;
    rst = 1'b1;
    #0.5;
    sample();
    repeat (3) @(posedge clk);
    #1;
    sample();

    // Release off an edge, then sample as the sequencer starts
    rst = 1'b0;
    for (int cycle = 0; cycle < 120; cycle++) begin
      @(posedge clk);
      #1;
      bb = cycle % 3 == 0;
      sample();
    end

    unknown = $countones(unknown_bits);
    foreach (unknown_read[i]) unknown += $countones(unknown_read[i]);
    $display("unknown_outputs = %0d", unknown);
    if (unknown != 0) $fatal(1, "baton_ctrl drives unknown outputs after reset");
    $finish(0);
  end

endmodule
