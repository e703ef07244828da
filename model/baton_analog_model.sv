// -----------------------------------------------------------------------------
// baton_analog_model.sv  DCO, divider and detector of the loop model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module baton_analog_model (
  input  logic        ref_clk,
  input  logic        bias_en,
  input  logic [8:0]  band,
  input  logic        band_hold,
  input  logic [30:0] fine_th,
  input  logic [31:0] fine_next,
  input  logic [4:0]  fine_lsb,
  input  logic [4:0]  pgain,
  input  logic [3:0]  p,
  input  logic        s,
  input  logic        div_rst,
  output logic        bb,
  output logic        div_clk,
  output logic        dco_clk,
  output real         phase_error_s
);

  baton_dco_model dco (
    .bias_en       (bias_en),
    .band          (band),
    .band_hold     (band_hold),
    .fine_th       (fine_th),
    .fine_next     (fine_next),
    .fine_lsb      (fine_lsb),
    .pgain         (pgain),
    .bb            (bb),
    .dco_clk       (dco_clk)
  );

  baton_divider_model divider (
    .dco_clk       (dco_clk),
    .div_rst       (div_rst),
    .p             (p),
    .s             (s),
    .div_clk       (div_clk)
  );

  baton_bbpd_model detector (
    .ref_clk       (ref_clk),
    .div_clk       (div_clk),
    .bb            (bb),
    .phase_error_s (phase_error_s)
  );

endmodule
