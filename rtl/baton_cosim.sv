// -----------------------------------------------------------------------------
// baton_cosim.sv  Control logic wrapped for ngspice d_cosim
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Bit map
//   deck_in[0]         clk            deck_out[9:0]     fine_code
//   deck_in[1]         rst            deck_out[10]      loss_of_lock
//   deck_in[2]         bb             deck_out[11]      ~div_rst
//   deck_in[3]         manual         deck_out[12]      ~s
//   deck_in[12:4]      preset_band    deck_out[16:13]   ~p
//   deck_in[22:13]     preset_fine    deck_out[21:17]   pgain
//   deck_in[24:23]     preset_gear    deck_out[26:22]   fine_lsb
//   deck_in[29:25]     divide         deck_out[31:27]   fine_lsb_n
//   deck_in[30]        div_clk        deck_out[63:32]   fine_next
//                                     deck_out[94:64]   fine_th
//                                     deck_out[103:95]  ~band
//                                     deck_out[111:104] lol_count
//                                     deck_out[112]     locked
//                                     deck_out[113]     band_hold
// Bits [103:11] each drive one kit inverter, so the pin carries the
// complement (fine_th[i] gives fine_th_n[i]). Bit [113] drives one kit
// buffer and the pin carries its level. d_cosim lists the most significant
// bit first.
//
// deck_out leaves in four ports of at most 32 bits, in order, because the
// Icarus bridge of ngspice-45 carries only 32 bits of a port. The deck still
// sees one list of 114 nodes.
//
// The preset pins reach baton_ctrl through its register port. A writer in
// this wrapper makes five writes after reset (GAINS, BAND, FINE, DIVIDE,
// CTRL), which end before the divider's first release.
//
// The loop decks tie the bias on from time zero, so the logic's bias wait is
// cut to SETTLE cycles here. SETTLE must outlast the five writes, because the
// sequencer reads CTRL.manual when the wait ends, and the release comes
// PRESET_CYCLES after the last preset write. A loop deck builds its own image
// with its preset as START_BAND and START_FINE, so no line moves before the
// release, and with a shorter PRESET_CYCLES.

module baton_cosim #(
  parameter logic [5:0] PROP_LSB_Q    = 6'd20,
  parameter logic [9:0] GEAR_LENGTH   = 10'd214,
  parameter logic [5:0] SETTLE        = 6'd12,
  parameter logic [8:0] START_BAND    = 9'd256,
  parameter logic [9:0] START_FINE    = 10'd512,
  parameter logic [4:0] PRESET_CYCLES = 5'd16
) (
  input  logic [30:0] deck_in,
  output logic [17:0] deck_out3,
  output logic [31:0] deck_out2,
  output logic [31:0] deck_out1,
  output logic [31:0] deck_out0
);

  logic [113:0] deck_out;
  logic         clk;
  logic         rst;
  logic         bb;
  logic         div_clk;
  logic         manual;
  logic [8:0]   preset_band;
  logic [9:0]   preset_fine;
  logic [1:0]   preset_gear;
  logic [4:0]   divide;
  logic [1:0]   writer_sync;
  logic [2:0]   writer_step;
  logic [2:0]   reg_addr;
  logic [31:0]  reg_wdata;
  logic         reg_write;

  // The deck ties the bias on and reads no register
  /* verilator lint_off UNUSEDSIGNAL */
  logic [31:0]  reg_rdata;
  logic         bias_en;
  /* verilator lint_on UNUSEDSIGNAL */

  logic [8:0]   band;
  logic         band_hold;
  logic [30:0]  fine_th;
  logic [31:0]  fine_next;
  logic [4:0]   fine_lsb;
  logic [4:0]   fine_lsb_n;
  logic [4:0]   pgain;
  logic [3:0]   p;
  logic         s;
  logic         div_rst;
  logic         locked;
  logic         loss_of_lock;
  logic [9:0]   fine_code;
  logic [7:0]   lol_count;

  assign clk         = deck_in[0];
  assign rst         = deck_in[1];
  assign bb          = deck_in[2];
  assign manual      = deck_in[3];
  assign preset_band = deck_in[12:4];
  assign preset_fine = deck_in[22:13];
  assign preset_gear = deck_in[24:23];
  assign divide      = deck_in[29:25];
  assign div_clk     = deck_in[30];

  // ===========================================================================
  // Preset writer
  // ===========================================================================

  // Same reset synchroniser as baton_ctrl, so the first write comes one
  // cycle after the register port leaves reset.
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      writer_sync <= 2'b11;
      writer_step <= '0;
      reg_write   <= 1'b0;
      reg_addr    <= '0;
      reg_wdata   <= '0;
    end else begin
      writer_sync <= {writer_sync[0], 1'b0};
      reg_write   <= 1'b0;

      if (!writer_sync[1] && writer_step != 3'd6) begin
        writer_step <= writer_step + 3'd1;
        reg_write   <= writer_step != 3'd0;
        case (writer_step)
          3'd1:    {reg_addr, reg_wdata} <= {3'd4, 22'd0, preset_gear, 2'd0, PROP_LSB_Q};
          3'd2:    {reg_addr, reg_wdata} <= {3'd2, 23'd0, preset_band};
          3'd3:    {reg_addr, reg_wdata} <= {3'd3, 22'd0, preset_fine};
          3'd4:    {reg_addr, reg_wdata} <= {3'd1, 27'd0, divide};
          3'd5:    {reg_addr, reg_wdata} <= {3'd0, 30'd0, manual, 1'b1};
          default: {reg_addr, reg_wdata} <= '0;
        endcase
      end
    end
  end

  // ===========================================================================
  // Logic
  // ===========================================================================

  baton_ctrl #(
    .GEAR_LENGTH  ({3{GEAR_LENGTH}}),
    .SETTLE_CYCLES(SETTLE),
    .START_BAND   (START_BAND),
    .START_FINE   (START_FINE),
    .PRESET_CYCLES(PRESET_CYCLES)
  ) ctrl (.*);

  assign deck_out = {band_hold, locked, lol_count, ~band, fine_th, fine_next, fine_lsb_n, fine_lsb,
                     pgain, ~p, ~s, ~div_rst, loss_of_lock, fine_code};

  assign {deck_out3, deck_out2, deck_out1, deck_out0} = deck_out;

endmodule
