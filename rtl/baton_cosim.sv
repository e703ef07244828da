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
//                                     deck_out[63:32]   fine_next
//                                     deck_out[94:64]   fine_th
//                                     deck_out[103:95]  ~band
//                                     deck_out[111:104] lol_count
// Bits [103:11] each drive one kit inverter, so the pin carries the
// complement (fine_th[i] gives fine_th_n[i]). d_cosim lists the most
// significant bit first.
//
// deck_out leaves in four ports of at most 32 bits, in order, because the
// Icarus bridge of ngspice-45 carries only 32 bits of a port. The deck still
// sees one list of 112 nodes.

module baton_cosim #(
  parameter logic [5:0] PROP_LSB_Q  = 6'd20,
  parameter logic [9:0] GEAR_LENGTH = 10'd300
) (
  input  logic [29:0] deck_in,
  output logic [15:0] deck_out3,
  output logic [31:0] deck_out2,
  output logic [31:0] deck_out1,
  output logic [31:0] deck_out0
);

  logic [111:0] deck_out;
  logic [8:0]   band;
  logic [30:0]  fine_th;
  logic [31:0]  fine_next;
  logic [4:0]   fine_lsb;
  logic [4:0]   fine_lsb_n;
  logic [4:0]   pgain;
  logic [3:0]   p;
  logic         s;
  logic         div_rst;
  logic         loss_of_lock;
  logic [9:0]   fine_code;
  logic [7:0]   lol_count;

  baton_ctrl ctrl (
    .clk          (deck_in[0]),
    .rst          (deck_in[1]),
    .bb           (deck_in[2]),
    .manual       (deck_in[3]),
    .preset_band  (deck_in[12:4]),
    .preset_fine  (deck_in[22:13]),
    .preset_gear  (deck_in[24:23]),
    .divide       (deck_in[29:25]),
    .prop_lsb_q   (PROP_LSB_Q),
    .gear_length  ({3{GEAR_LENGTH}}),
    .band         (band),
    .fine_th      (fine_th),
    .fine_next    (fine_next),
    .fine_lsb     (fine_lsb),
    .fine_lsb_n   (fine_lsb_n),
    .pgain        (pgain),
    .p            (p),
    .s            (s),
    .div_rst      (div_rst),
    .loss_of_lock (loss_of_lock),
    .lol_count    (lol_count),
    .fine_code    (fine_code)
  );

  assign deck_out = {lol_count, ~band, fine_th, fine_next, fine_lsb_n, fine_lsb, pgain,
                     ~p, ~s, ~div_rst, loss_of_lock, fine_code};

  assign {deck_out3, deck_out2, deck_out1, deck_out0} = deck_out;

endmodule
